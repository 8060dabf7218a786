# steer_step, attempt 3: unit sweep after the vcas replica

Row steer_step (step error of the steering array alone against 20log(code/15), at most 0.25 dB).

After vcas came from the long diode, the array's error alone was 0.228 dB at typical, 0.246 dB at slow and 0.300 dB at fast (steer bench, schematic). A sweep of unit sizes in a scratch copy of the array gave, as the worst of typical, slow and fast: 0.300 dB for 8 µm by 0.5 µm, 0.295 dB for 8 µm by 0.6 µm, 0.350 dB for 8 µm by 0.7 µm, 0.460 dB for 10 µm by 0.7 µm and 0.260 dB for 6 µm by 0.6 µm. The best misses the row too and costs 1.1 dB of gain at slow, so the units stayed at 8 µm by 0.5 µm. With the array extracted and its outputs mirrored the steer bench reads 0.274 dB at slow and at fast.
