# stress_gate and stress_drain, attempt 2: vlow raised by a 12 µm replica cascode

Rows stress_gate and stress_drain, 3 dB past compression, fast at -20 C and 85 C.

Raising vlow, the gate level of the off out units, by a 12 µm replica cascode gave 1.60 V and 1.49 V (stress bench, fast, -20 C, schematic). The off units' gates then sit above their sources, and at 85 C they conduct enough to upset the code law: the array's step error became 4.36 dB at slow and 1.52 dB at typical, and compression at slow fell to 1.13 V. The change was dropped.
