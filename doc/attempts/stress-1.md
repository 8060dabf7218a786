# stress_gate and stress_drain, attempt 1: vcas from a long diode

Rows stress_gate (gate to any terminal of any LV device, at most 1.65 V) and stress_drain (drain to source, at most 1.5 V), codes 1 and 14, 3 dB past compression, fast at -20 C and 85 C.

vcas was taken from a long diode under a resistor from vdd in place of a divider, so that x follows the supply. The stress bench at fast and -20 C on the schematic went from 2.06 V and 1.90 V to 1.81 V and 1.65 V, with compression at slow 1.25 V. The change was kept. With the cells extracted and gear at 20 ps the bench read 1.77 V and 1.62 V; with trap at 10 ps and six cells extracted the CI run of commit a51b55c read 1.82 V and 1.67 V.
