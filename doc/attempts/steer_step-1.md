# steer_step, attempt 1: unit size

Row steer_step (step error of the steering array alone against 20log(code/15), at most 0.25 dB).

The unit was swept from 6 µm by 0.4 µm to 16 µm by 1 µm with the steer bench on the schematic. The error stayed at 0.30 dB or more at fast, and wider units for headroom made it worse (1.25 dB at 16 µm by 0.13 µm in the review of the plan). An on out unit feeds its output conductance back into x, and a share code/15 of it returns to the output, so the array's output conductance goes as code(15 - code)/15 and takes the middle codes low. The units were set at 8 µm by 0.5 µm.
