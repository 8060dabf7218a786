# stress_gate and stress_drain, attempt 3: vlow raised by a 3 µm replica cascode

Rows stress_gate and stress_drain, 3 dB past compression, fast at -20 C and 85 C.

A smaller raise of vlow, by a 3 µm replica cascode, gave 1.68 V gate and 1.62 V drain to source (stress bench, fast, -20 C, schematic), with 0.33 dB of array step error at slow. The drain row cannot be mended by vlow at all, because drain to source on an out unit is the output less x. The change was dropped.
