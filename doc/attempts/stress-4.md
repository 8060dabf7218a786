# stress_gate and stress_drain, attempt 4: a clamp across the outputs

Rows stress_gate and stress_drain, 3 dB past compression, fast at -20 C and 85 C.

Two anti-parallel stacks of three diode-connected PMOS across the outputs (each device 80 µm by 0.13 µm, its well on its own source) held both rows at the overdrive of code 14, 1.59 V and 1.44 V, with 0.04 V less compression at slow, in a trial deck with the cells extracted. Their capacitance moved the trim search at slow with +6% to a peak at code 0, outside the bank, with 40 µm devices as well, before the wells were counted. The bank has no room for it, so the clamp was dropped.
