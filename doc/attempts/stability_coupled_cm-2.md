# stability_coupled_cm, attempt 2: narrower pull-downs

Row stability_coupled_cm, as in attempt 1.

The pull-downs of attempt 1 were cut from 7.5 µm to 3 µm a unit (48 µm on the MSB lines), to take less junction and channel charge from the rails on a carry, while the pull-ups stayed at 6 µm. A copy of the stability_coupled deck reduced to codes 14 and 15 gave a least common-mode mu at RF of 1.330 at slow_cold (1.339 in attempt 1), and 1.244 with 15 fF of coupling. A copy of the code_step bench's 7 to 8 run at slow_cold gave vcas -53 mV and vlow +47 mV (-60 and +53 mV in attempt 1) and a dip of 0.69 dB, since the bit-3 on line still rose after the low bits' dump lines. Both copies were run on the schematic of the drivers with six cells extracted.

Verdict: 7 mV less on each rail, the same stability and no better dip. Not kept.
