# Whole macro notes

## Operation

The top level, circuits/wetcoil.sp, connects the leaf cells, the two spirals and the estimated wire loads of the undrawn routing between cells (25 fF on each output). wetcoil_input, wetcoil_core, wetcoil_steer, wetcoil_trim_switch, wetcoil_trim and wetcoil_detector are drawn, and every bench of signoff/wetcoil.toml simulates their extraction, which carries the wiring of x, of the pair's gates and of the outputs inside each cell. wetcoil_bias, wetcoil_steer_drive and wetcoil_decap are still schematics. Every bench feeds the macro from a 50 Ω source a side, loads it with the class-E gate (0.3 pF in parallel with 2 kΩ differential) and the tester (2 pF in parallel with 100 kΩ on det and on detref), and supplies it through 1 nH and 0.5 Ω. The reference current comes from a PMOS mirror on the bench supply, so that it has the compliance of a real reference and ramps with the supply. Code pins are driven through 100 Ω.

The trim search runs one transient with 50 mV peak differential at gain code 15, steps the trim code every 12 ns with 100 ps edges, and reads det minus detref over the last five RF periods of each step. It fails on a missing or non-finite reading, on a largest reading that is not positive, on a sweep whose spread is under 5% of its largest reading, on a pick at code 0 or 15, and on a picked step whose two half-windows differ by more than 0.5% of the largest reading. It integrates with trap at a fixed 10 ps step and drives its source at 2.435238 GHz, atan(πfh)/(πh) for f of 2.44 GHz and h of 10 ps, because trap maps a resonance at f onto tan(πfh)/(πh) and the pre-warped tone lands on the tank at 2.44 GHz (doc/transient-accuracy.md). The trimmed bench runs this search once at each corner and takes every figure that the specification quotes after trim at its pick. Benches that quote no gain after trim (gain_range with its mismatch samples, code_step, startup and stability_coupled) tune the tank to the trim code of largest AC gain at code 15 instead, which trim_pick_loss holds within 0.05 dB of the search's pick.

The macro settles within about 300 ns of a 20 ns supply ramp. The input coupling capacitors (3.3 pF) charge from the reference through the gate bias resistors, and the power-up run of the trimmed bench starts its burst at 250 ns, when the supply current is still about 2% short of its final value. The start-up bench reads the current and the gain 480 ns after a 20 ns or a 2 µs ramp and after the reference arrives 500 ns late.

## Design failures

### Gain step error at fast

gain_range at fast gave 0.504 dB of step error against the specification's 0.5 dB, with codes 8 and 9 low, and the steering array alone gave 0.485 dB. The array's output conductance, about c(15-c)/15 of one unit's, loads the tank most at mid codes, and the error scales with the tank resistance. A resistor of about 1.2 kΩ (rppd) across the outputs in wetcoil_trim takes the loaded tank from about 380 Ω to 230 Ω a side. Step error at fast fell to 0.30 dB and gain at slow to 16.2 dB. Shown by gain_range at fast and gain at slow, schematic. The array's own budget of 0.25 dB is still missed at fast and slow and stays in signoff/pending.

### Supply current of 37 mA after power-up

The first function run from power-up gave -25 dB, and a probe of the same transient showed 37 mA from the supply with vbn at 1.36 V and the gates of the pair at 2.5 V. The bench fed iref from an ideal 100 µA source, which at zero supply drove the iref node to 8 V in the initial operating point and charged the coupling capacitors through vbn. The bench reference is now a PMOS mirror on the bench supply with its current ramped with the supply, and the macro starts at 1.5 mA and settles at 8.6 mA. Shown by a power-up probe of the supply deck, typical, schematic.

### Slow settling of the input bias

With 10 kΩ from vbn to each gate and 3.3 pF of coupling, the gates were still 60 mV low 150 ns after the supply ramp, and a burst at 60 ns gave 2.2 dB. The gate resistors are now 5 kΩ, still far above the 50 Ω source, and the function bench waits 250 ns. Shown by the function bench and a power-up probe, typical, schematic.

### Detector sink bias

The bias cell made vdetb for 2 µm by 1 µm sinks at about 30 µA while the detector used 4 µm by 1 µm sinks meant for 40 µA, so each sink would have carried about 60 µA. The bias cell's diode is now the detector's sink device and its mirror is 2 µm wide, about 40 µA. Found by reading both cells.

### Device stress past compression

The stress bench drives codes 1 and 14 to 1.0 V peak differential out and to 3 dB past the compression point of code 14. At 1.0 V peak differential every LV device holds 1.65 V gate to any terminal and 1.5 V drain to source at fast, at -20 C and 85 C. Past compression the output stage is current limited at about 1.0 V a side above and below vdd. A detector follower then saw 2.13 V gate to bulk, which the detector's capacitive gate divider has brought to 1.34 V. An out steering unit still sees up to 1.79 V gate to drain and 1.63 V drain to source at fast and -20 C (stress bench in the CI run of commit 4fb070f, six cells extracted, trap at 10 ps; 1.82 V and 1.67 V with the former drivers in the CI run of a51b55c). The output would have to stay below x + 1.5 V, about 0.73 V a side at fast, and nothing limits its swing yet. A clamp across the outputs must add little capacitance, because the bank has only two spare codes at the low end. Both rows are out of reach after the recorded attempts (doc/attempts) and stay listed in signoff/pending. The bench also drives three levels between the two, evenly spaced in dB. Every stress row holds up to 0.25 V peak differential at the input pins, and the next level, 0.31 V, misses (same run, fast and -20 C). The datasheet states this as the absolute maximum input for codes 1 to 14. Code 15, which the bench does not drive, fails the 1.5 V drain-to-source rating at this input at fast and slow_cold. With the former drivers the held level was 0.20 V (CI run of a51b55c).

### Trim range after the spiral model

With the generated spiral model (3.886 nH at the port against the 3.75 nH stand-in), the search picked code 0 at slow with inductance +6%, outside the bank's range. The spiral's outer diameter went from 365 µm to 355 µm (3.711 nH), which moves every pick up by about two codes. Shown by `make trim CORNER=slow LSPREAD=+6`, schematic.

### Start-up bench reading too early

The first start-up bench read the supply current 230 ns after a 20 ns ramp and after the reference, and gave a spread of 2.16% over the three cases at typical against its 2%. The 20 ns case was still rising (8.50 mA at 230 ns, 8.57 mA at 245 ns) while the 2 µs case had settled at 8.74 mA. Each case is now read 480 ns after its last event, and slow_cold gave 0.04%. The 2 µs record at a fixed 20 ps step had also taken over five minutes, so the start-up transients leave the step to the truncation error within 200 ps. Start-up bench, typical and slow_cold, cells extracted.

### Planted steering fault after the array was drawn

The planted fault that puts one MSB out unit of each side on the bit-2 line patched only the schematic. Once wetcoil_steer was drawn, every row simulated its extraction, the patch changed nothing that was simulated, and the sign-off run reported that no item of gain_step went from pass to fail. The patch now makes the same slip in the schematic and in the layout script, and its entry rebuilds the layout, so LVS still matches and the extraction carries the wrong gate line. gain_range then gave 1.29 dB of step error at typical, and the CI run of commit d7d7dbd caught the fault. Sign-off runs of signoff/wetcoil.toml, cells extracted. The fault is now aimed at steer_monotonic, whose steer deck runs in seconds, where gain_step would rerun the trimmed bench at every corner. With the patch the steer deck reads a least step of -0.112 dB and 1.36 dB of step error at typical (`signoff sim signoff/wetcoil.toml steer --corner typical` on a patched copy, the array extracted).
