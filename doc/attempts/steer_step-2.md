# steer_step, attempt 2: tank load

Row steer_step (step error of the steering array alone against 20log(code/15), at most 0.25 dB).

About 1.2 kΩ of rppd across the outputs loads the tank to about 0.6 of its unloaded resistance, which scales the array's output-conductance error by the same factor. The error halved, to 0.25 dB at slow on the schematic, for 4.4 dB of gain. With the array extracted the steer bench gave 0.269 dB at slow, so the row was still missed. The load was kept, because it also holds the gain change after trim.
