Design review
=============

The plan was reviewed against the specification before any design work, and the findings below were carried into the circuits. Each row names the failing case as found on the plan, its severity, the fix that the design carries, and the test or run that covers it now. A later finding on the trim search (T1) is listed under its own heading.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 3.75 nH tank of Q 10 with a 1 kΩ load and a bank of Q 40 moves by -0.72 and +0.66 dB after retrim at inductance -6% and +6%, against 0.5 dB, because the spiral's parallel loss goes as L² and the bank adds loss at high codes.
     - blocks tank_gain
     - lspread scales only the spiral's inductances. Bank bias resistors are weighted (20, 10, 5 and 2.5 kΩ), so bank loss falls as the code rises. Spiral Q is 18.2 at 2.44 GHz and 27 C, and a 1.2 kΩ tank load makes the spiral a smaller share of the tank loss.
     - tank_trim at lspread -6, 0 and +6 (typical). The model rows stay open until the model is built.
   * - R2
     - Steering units of 4 µm by 0.13 µm give -0.68 dB against 20log(c/15) at codes 7 and 8, because an on unit feeds its output conductance back into x.
     - blocks gain_step
     - Units of 8 µm by 0.5 µm, and a 1.2 kΩ load across the tank, which scales the error with the tank resistance. The array's error alone is a project row with the budget of 0.25 dB.
     - steer (every corner), gain_range (every corner and 10 mismatch samples). steer_step is still missed and listed in signoff/pending.
   * - R3
     - The closed forms of the spiral paper as printed put the 4.5-turn geometry at 5.63 nH, 12.6% above 5.0 nH.
     - fails the tool's test
     - The tool takes turn lengths on the outer edge and uses forms derived from the paper's own sums.
     - spiral-* tests (sums against the closed forms for n = 1 to 8, both geometries within 10%).
   * - R4
     - The raw det minus detref droops 4.1% peak to peak each period after a 2:1 step down, so it never stays within 2%.
     - blocks detector_settling
     - Settling and the search read a five-period average. The detector is full-wave with an RC to each pin.
     - measure-settle-* tests (2:1 steps both ways with a sawtooth droop, an exponential, a drifting and a missing record), detector bench at every corner.
   * - R5
     - 17 mS x 300 Ω is 14.1 dB at slow, and the listed losses take it to 12.6 to 13.4 dB.
     - gain margin
     - Pair of 4 x 40 µm by 0.13 µm at 4 mA a side, 36 mS at slow. The tank load of R2 costs 4.4 dB, which leaves 16.2 dB at slow on the schematic.
     - gain bench at slow and slow_cold (schematic).
   * - R6
     - At 1.32 V with 0.5 V peak a side, an off out cascode with its gate at gnd sees 1.82 V gate to drain and an open trim switch up to 1.75 V.
     - device stress
     - Off out gates sit at vlow, a replica of x. Open switch gates sit at vmid. The detector gates are AC coupled through a capacitive divider and biased at 0.8 vdd.
     - stress bench at fast, -20 C and 85 C: met at 1.0 V peak differential out. 3 dB past compression the out steering units still exceed both limits, listed in signoff/pending.
   * - R7
     - A dead detector, swapped det and detref, or a resonance outside the bank all give a pick that looks valid. The spiral tool accepts -d 140u with 4.5 turns.
     - wrong figures pass
     - The search fails on a missing or non-finite reading, a flat sweep, a negative largest reading, a pick at 0 or 15 and an unsettled step, and prints all readings. The tool rejects bad geometry and arguments.
     - trim-* tests (peak at 7 and 8 both ways, tie, flat, rising, falling, non-finite, missing, swapped, garbled), spiral-* tests (-d 140u, -f 500meg, missing and garbled arguments).
   * - R8
     - The common mode sees 3.5 to 4 nH with 0.25 to 0.31 pF a side, resonant near 2f0, and the pair's second harmonic takes up to half the trough room.
     - compression margin
     - Common-mode damper of 2 x 0.16 pF to a centre node and about 115 Ω of rppd to gnd, and on-chip decoupling.
     - cm_impedance at trim codes 0 and 15, every corner; compression prints the trough and the 2f0 common mode at 0.7 and 1.0 V.
   * - R9
     - 52 runs at the plan's 5-minute ceiling take 43 minutes on 8 cores.
     - CI time
     - Search at most 45 s, any run at most 2 min.
     - The bench times below.

Finding on the trim search
--------------------------

T1. The plan declared a step unsettled when its half-windows differed by more than a quarter of the difference to its neighbours. With a tank Q of 5.2, steps of 1.5% and the resonance 0.48 of a step from code 7, codes 7 and 8 differ by 0.05%, so a detector that just meets its settling budget and still drifts by 0.016% is rejected, and an exact tie allows no drift at all. The rule now compares the half-window difference with 0.5% of the largest reading. The case is covered by trim-pick-3, trim-pick-4 and trim-pick-5, and an unsettled step still fails in trim-fail-6.

Findings on the first cut
-------------------------

The transistor-level first cut was reviewed by reading its netlists and by short runs of its own benches at the corners and crossings. Each row below gives the failing case as found, its severity, the fix the design now carries and the test or run that covers it. Figures of the fixes come from ``signoff sim signoff/wetcoil.toml BENCH --corner CORNER`` with wetcoil_core, wetcoil_steer and wetcoil_trim_switch extracted, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The 2.5-turn tank spiral of 24 µm at 355 µm gives 3.60 nH in the spiral tool against 3.37 nH (modified Wheeler) and 3.36 nH (current sheet) of Mohan, Hershenson, Boyd and Lee (1999). Were the metal to follow the closed forms, the resonance would sit 3.5% high and fast at -6% would need about four codes more than the bank has.
     - trim can miss in silicon
     - The tank spiral is 3.5 turns of 10 µm at 2 µm space and 201.5 µm outer. The tool gives 3.49 nH, within 0.9% and 1.7% of the two closed forms. It reads 3.53 nH and Q 16.1 at the port at 27 C (spiral bench, typical). The bank was re-centred after extraction (see R14).
     - spiral-closed-form-1 to -3 (the forms typed in with their citation, the tank within 3%, the old spiral outside), spiral bench
   * - R11
     - Common mode at slow_cold: the stability bench's own 4-port data gave a common-mode mu of -0.99 at 0.89 GHz, code 3, after the vcas change of R13. The gate lines on0 to on3 and dump0 to dump3 are shared by the two sides and float in common mode behind their drivers.
     - oscillation risk with a reactive source
     - 2 pF of MIM from each gate line to gnd in wetcoil_steer_drive. The common-mode mu is now 1.14 at slow_cold, schematic.
     - row stability_cm (stability.mu_cc_min at least 1, every corner, every gain code); measure-mixed-4 to -6
   * - R12
     - Differential mu at slow_cold with 15 fF from each output to its gate fell to 0.86 at 1.74 GHz in the first cut, and the margin came only from output loss.
     - extracted stability row at risk
     - The drawn pair keeps each gate within 2.4 fF of any output net (the core's extraction), and the array's outputs leave its cell on the side away from x and the gate lines. The differential mu with 10 fF added is 1.033 at slow_cold (schematic, before the cells were drawn).
     - row stability_coupled (stability_coupled.mu_min at least 1, slow_cold, every gain code)
   * - R13
     - vcas was 0.88 vdd from a divider. At slow, x was 0.268 V with M1 57 mV above its saturation voltage and the bias replica 36 mV, against the plan's 0.1 V.
     - compression and gain margin at slow
     - vcas comes from a long diode (1 µm by 8 µm) fed from vdd through about 2.7 kΩ, which holds it 30 to 70 mV below vdd. M1 is now 0.144 V above its saturation voltage at slow and 0.171 V at slow_cold, the replica 0.117 V and 0.151 V (supply bench, schematic). Compression at slow rose from 1.12 V to 1.24 V.
     - rows headroom_m1 and headroom_replica (supply bench, slow and slow_cold)
   * - R14
     - The search picked 14 at fast with -6% (peak near 14.4) and 2 at slow with +6%, and extraction moves every pick down.
     - trim margin after extraction
     - The search prints the peak interpolated by a parabola through the pick and its neighbours. After extraction the bank was re-centred (split tank load, smaller damper and detector coupling, 201.5 µm spiral, 4.35 µm MIM units), see the tank notes.
     - rows trim_peak_fast (fast, -6%) and trim_peak_slow (slow, +6%), each between code 1.0 and 14.0; measure-peak-1 to -4
   * - R15
     - At slow, -6%, code 8 read between codes 7 and 9 while still rising at the end of its dwell. The node that recovered slowly was open3, the output of the bit-3 inverter, which carries the terminal current of the MSB cell through its 2.5 kΩ bias resistors. With a 0.5 µm pull-down it left the MSB terminals 22 mV off gnd at the end of the dwell, half-windows 0.21 mV apart against the 0.11 mV allowed.
     - wrong pick, silently
     - The bank inverters are weighted with their bias resistors (bit 3 now 8 µm and 4 µm). Code 8 now settles within 0.02 mV. The search checks every step and names the one that is not settled.
     - trim-fail-6, trim-fail-9, trim-fail-10, trim-pick-6; ``make trim CORNER=slow LSPREAD=-6`` and ``make trim CORNER=slow_cold LSPREAD=-4.5`` (readings in the tank notes)
   * - R16
     - ``make bench CORNER=slow`` stopped at the first bench with a missed row, and the stress bench was not in its list.
     - a user command fails
     - make bench takes its benches from signoff/wetcoil.toml, goes on past a missed row or a failed bench, and ends with a summary line and a non-zero status.
     - bench-* tests on a small configuration written by the test
   * - R17
     - The spiral tool took ``-f 2.44`` as 2.44 Hz and ``-w 15`` as 15 m, and a repeated option silently. ``make trim LSPREAD=`` ran at 0.
     - bad input gives a wrong model
     - The tool states a range for every option and rejects a value outside it or a repeated option, quoting the value as typed. make trim and the search reject an empty or non-numeric spread.
     - spiral-range-*, spiral-repeat-*, make-trim-* and ngspice-context-* tests
   * - R18
     - Past compression (input 3 dB over the 1 dB point of code 14) an off out unit saw 2.06 V gate to drain and 1.90 V drain to source at fast and -20 C.
     - device stress in overdrive
     - Four attempts, recorded in the signal-chain notes. The vcas change of R13 brought the figures to 1.81 V and 1.65 V (1.77 V and 1.62 V with the cells extracted). Raising vlow by a wider replica cascode lowered the gate figure but made the gain step error 4.4 dB at slow, because the off units conduct at 85 C. A smaller raise (3 µm) gave 1.68 V and 1.62 V with 0.33 dB of array step error at slow. An output clamp (V2 below) holds both rows but takes the trim range past its low end. The overdrive rows stay in signoff/pending with their best figure. At 1.0 V peak differential out every device holds.
     - rows stress_gate, stress_drain (pending), stress_gate_swing, stress_drain_swing

Review of the repairs
---------------------

The repairs of R10 to R18 (the vcas bias, the gate-line decoupling, the trim inverters and search, the tank and bank, the overdrive attempts and the start-up bench) were reviewed by a reviewer who had no part in them, by reading the specification, the plan, the earlier findings and the changed netlists, and by short ngspice runs of operating points and of the project's own benches on copies, with the three drawn cells extracted. The coupled stability, the common-mode impedance, the gain benches and mismatch were not run in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V1
     - Fast, -20 C, code 14, 3 dB past compression, extracted: the output reaches 1.96 V peak differential, an off out unit sees 1.76 V gate to drain and the out units 1.61 V drain to source.
     - the overdrive stress rows fail
     - None taken, see V2. The rows stay in signoff/pending with these figures.
     - stress bench at fast, -20 C and 85 C
   * - V2
     - vlow moves only the gate row. Drain to source on the out units is the output less x, and across the open MSB trim switch 0.72 to 0.82 of the differential output, neither of which depends on vlow. A differential clamp of two anti-parallel stacks of three diode-connected 80 µm PMOS held both rows in a trial deck (1.59 V and 1.44 V) at a cost of 0.04 V of compression at slow.
     - the three attempts do not show the rows out of reach
     - Tried as a fourth attempt. With the clamp at 80 µm or 40 µm the search at slow with +6% peaks at code 0, outside the bank, before the clamp's well capacitance is counted. The bank has no room for it, so the clamp is not taken and the rows stay pending.
     - trim search at slow, +6%, with the clamp in a scratch copy of the top level (signal-chain notes)
   * - V3
     - The vcas diode carries 10 to 30 µA and holds vcas 31 to 71 mV below vdd, so x follows the supply rather than the saturation voltage of M1 (0.143 V above it at slow, 0.440 V at fast). At typical and fast the bias reference's cascode is in triode, the reference no longer replicates x, and the pair draws 4.31 mA a side at fast instead of 4.0 mA.
     - margin and documentation
     - The comments and notes now describe vcas as referred to the supply, with the measured current. The headroom rows still hold at slow and slow_cold. The 8% of extra pair current at fast is within the supply row (9.1 mA against 12 mA) and was left.
     - rows headroom_m1 and headroom_replica; supply bench at ff, 1.08 V and 85 C (crossings notes)
   * - V4
     - After extraction slow with +6% peaked at 1.51 and fast with -6% at 12.40, half a step from the end at the low end. The bank comment still gave the old unit.
     - trim margin
     - The damper went from 9.3 µm to 9 µm and the units to 4.35 µm. The peaks are now 1.91 and 12.80, and the comment gives 28 fF.
     - rows trim_peak_slow and trim_peak_fast
   * - V5
     - The start-up bench held its 2 µs ramp to a 20 ps step, 113,531 points, and took 322 s for that transient alone at slow_cold.
     - CI time
     - The start-up transients leave the step to the truncation error within 200 ps. The whole bench, search included, took 144 s at typical and 197 s at slow_cold. The gain of the 20 ns case agrees with the function bench's fixed 20 ps step within 0.08 dB at typical.
     - the bench times below

Review of the signed-off schematic with three cells drawn
---------------------------------------------------------

The macro was reviewed at commit 7f107a2 with wetcoil_core, wetcoil_steer and wetcoil_trim_switch extracted, by reading its netlists, by single runs of its decks, and by trying the user commands and their bad inputs on a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R19
     - The trim search ran with gear at 20 ps, whose numerical damping read the tank up to 1.9 dB low at high codes and picked code 6 at typical where AC peaks at 8 to 9. At fast with -6% the converged readings peaked at code 15, outside the bank.
     - the bank's coverage held only through numerical damping
     - Every RF transient was measured against the same run at half its step and takes the cheapest setting within 0.05 dB (the transient accuracy notes): trap at 5 ps in the search. The drawn bank, detector and input cells add about the capacitance by which the converged picks rose, so the bank kept its sizes. With six cells extracted the search peaks at 13.13 (fast, -6%), 6.51 (typical) and 2.23 (slow, +6%), and gives up no AC gain at any of them.
     - rows trim_pick_loss_typical, trim_pick_loss_fast and trim_pick_loss_slow, trim_peak_fast and trim_peak_slow; the transient accuracy table
   * - R20
     - Gain-code steps at typical with 20 mV in: 7 to 8 dipped to 7.2 dB and read 8.65 dB 120 ns later, 8 to 7 dipped to 2.0 dB, and 1 to 15 reached only 11.2 dB after 120 ns, because 0.5 µm by 0.5 µm pull-downs slewed lines carrying 2 pF of decoupling each.
     - the gain step could not ramp or set power within a burst
     - Drivers scaled with the units on their line (2 µm pull-up and 1.5 µm pull-down a unit) and a make-before-break overlap from a 10 kΩ and 0.1 pF delay, not from a weak device. At slow_cold a line rises in 0.4 to 0.7 ns and falls in 2.0 to 2.9 ns. Every step is within 0.002 dB of its settled gain 50 ns after the change, and the deepest dip is 0.35 dB (7 to 8, slow_cold).
     - rows code_step_settle and code_step_dip at slow_cold and fast; the planted fault tests/faults/drive_rails_on_vdd.patch
   * - R21
     - The extracted array had 21.9 fF from outn to gnd against 14.8 fF from outp, and 6.4 fF from on0 to xn against 1.4 fF to xp.
     - minor, grows with every drawn cell on the tank
     - The output and x buses of the array cross at its centre, each side taking the near bus on one half and the far bus on the other. The bank and the detector are drawn as mirror images. Extracted, outp and outn to gnd are 18.53 and 18.49 fF in the array, 5.09 and 5.10 fF in the bank and 0.66 fF each in the detector; on0 couples 3.81 fF to xp and 3.87 fF to xn.
     - row output_symmetry (the symmetry bench reads the extracted netlists)
   * - R22
     - ``make trim`` simulated every cell as its schematic and picked three codes off the sign-off netlist.
     - a user command gave a wrong trim code
     - ``make trim`` runs the trim bench of signoff/wetcoil.toml itself, so it simulates the drawn cells from their extraction, and prints the AC gain of every code beside the search.
     - tests make-trim-3 and make-bench-3
   * - R23
     - ``make bench CORNER=nokit`` emptied every earlier run folder, an empty corner printed only a usage line, and ``make datasheet`` on a fresh clone did not name the run that it needs.
     - user commands lost data
     - The corner is checked against the configuration before anything runs, for ``make bench`` and ``make trim``. ``make datasheet`` without a run folder names the sign-off run and its time.
     - tests bench-corner-1 to bench-corner-3, make-bench-2, make-trim-4 and make-datasheet-1

Review of the power-down, driver and trim changes to the plan
-------------------------------------------------------------

The changed plan was reviewed by reading it with the netlists and by short runs of single devices and cells. The power-down findings of this review (R25 and R27) are listed with the power-down as built, below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R24
     - Stronger drivers alone switch four lines of about 2.35 pF each at the 7 to 8 carry against rails of 1.35 pF, so vcas falls about 0.37 V, x follows it towards 0 V and M1 leaves saturation.
     - the settling budget could not be met by stronger drivers alone
     - The line decoupling moved to the rails, 9.45 pF each, so a code change switches only the unit gates. The vcas branch runs at four times its former current and the vlow replica at twice, which returns them with time constants of 5 to 8 ns and 10 to 12 ns. A carry moves vcas and vlow by 35 to 45 mV and x by at most 51 mV. Common-mode mu stays at 1.136 or more (slow_cold), and the stress rows at 1.0 V out hold. Bias, drivers, rails, bank bias and detector draw 0.52 mA together.
     - code_step bench (it prints the excursions of vcas, vlow, xp and xn); rows stability_cm, stress_gate_swing, stress_drain_swing and supply_current
   * - R26
     - At a quarter of the old step every search would take 6 to 11 minutes, and the searches alone about 47 minutes of CI.
     - CI time
     - The search takes trap at 5 ps, the cheapest converged setting, about twice the old search's time. The power-up benches leave the step to the truncation error with trtol 0.2, which reads the burst within 0.01 dB at a tenth of the time of a fixed 5 ps step. The locked rows name their benches (gain, gain_range, stability, function and so on), so each of those runs a search of its own; the project's own rows that follow a search (trim_peak and trim_pick_loss) come from the one trim bench. The CI run of commit a51b55c took 3036 s, over the aim of 30 minutes. Its 56 transistor searches (52 in the spec check, 4 in the faults) of about 260 to 340 s each (eight cores) are the bulk of it, and no accuracy was given up for time.
     - the transient accuracy table; the bench times below
   * - R28
     - The plan's fixed capacitance of 0.8 pF a side was not the design's 1.05 pF, and its bias budget had no room for rails that absorb the line charge.
     - budgets that no longer described the design
     - The plan now carries 1.05 pF plus the drawn cells' parasitics, on which the bank is centred. The model bench prints the fixed capacitance a side fitted to the blocks with the drawn cells extracted.
     - model bench (fixed_capacitance_pf); supply_current

Review of the converged trim, the drivers and the three cells drawn
-------------------------------------------------------------------

The macro was reviewed with six cells extracted by a clean-clone CI run, by reading its netlists, and by runs of its own decks: code steps at slow and fast with the make-before-break overlap held on, stability at slow_cold with 0 to 15 fF from each output to its gate, and the search at steps of 2.5 to 20 ps. The changed plan was then reviewed again by a reviewer who modelled the CI time from the sign-off command's scheduling. A failure of the trimmed bench at a corner fails all nine rows that read it there (gain, gain_stretch, gain_range, gain_step, gain_monotonic, stability, function, function_typical and model_agreement), and stability_cm and trim_pick_loss_typical with them, so no planted fault is aimed at any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R29
     - Each code step was judged only against the end of its own 70 ns record. With the make-before-break overlap held on, step 1 to 15 ended 5.8 dB short of code 15's AC gain and read 0.005 dB of settle error, and a gain closing a 3 dB gap with a 300 ns time constant read 0.148 dB where the error at 50 ns is 2.54 dB.
     - the code-step rows could not see a stuck overlap or a slow tail
     - Each step's gain 50 ns after the change and at the end of its record is held against the AC gain of its destination code at the same trim code, the round trip 7 to 8 to 7 against its starting gain, and the dip against the lower of the two codes' AC gains. The bench prints the sag and the overshoot of x apart.
     - rows code_step_settle and code_step_dip at slow_cold and fast; the measurement tests with a 3 dB, 300 ns tail and with a step that stops 5 dB short, which must both fail
   * - R30
     - With 10 fF from each output to its own gate the common-mode mu at slow_cold fell to 1.0066 at 2.82 GHz and code 15, a loop through the gain lines, which reach their rails only through the drivers. The coupled bench computed the differential mode alone.
     - a common-mode oscillation near 2.7 GHz once layout coupling passes about 10 fF, seen by no row
     - The coupled bench computes both modes, and row stability_coupled_cm holds the common mode above 1 with 10 fF at slow_cold and fast. The drivers hold their lines at RF (R33).
     - rows stability_coupled and stability_coupled_cm; code-step rows rerun after the driver change
   * - R31
     - One search at typical took 38,498 steps of 5 ps, and the locked rows named five benches that each searched at every corner. CI took 50.6 minutes against its 30-minute aim.
     - CI could not hold its aim
     - The locked rows after trim read one bench, trimmed, with one search a corner. The search drives its source at atan(pi f h)/(pi h) at a fixed trap step h of 10 ps, which undoes trap's frequency warp on the tank. The harmonic benches (compression, stress) keep a converged plain step. The extracted netlist is simulated as the sign-off command writes it.
     - the search rows of the transient accuracy notes (typical nominal, fast -6% and slow +6%, transistors and model, against plain 5 and 2.5 ps); the CI time and bench times below
   * - R32
     - Even with one search a corner the mismatch samples searched, the steering fault reran the whole merged bench at four corners, and the modelled CI came to about 39 minutes once the three cells still undrawn and the power-down benches are added.
     - the CPU budget
     - The mismatch samples of gain_range, code_step, startup and stability_coupled tune the tank to the trim code of largest AC gain at code 15, which trim_pick_loss holds within 0.05 dB of the search's pick. The steering fault is aimed at steer_monotonic, and the bank fault at tank_resonance_model_high, one run of the model's tank at typical with the inductance 6% high.
     - the fault entries of signoff/wetcoil.toml; the AC-code rows of the transient accuracy notes; the bench times below
   * - R33
     - Any capacitor from a gain line to a node that does not follow it is recharged from the rails at every code change. 2 pF and 10 Ω on every line moved vcas by -99 mV and vlow by +128 mV on a 7 to 8 carry at slow_cold.
     - the example fix for R30 brings R24 back
     - No line capacitor. The output stages of the drivers are 6 µm (PMOS) and 7.5 µm (NMOS) a unit, about 30 Ω on the MSB line, and the pin inverters scale with the units so that every bit rises together. Common-mode mu with 10 fF is 1.136 at slow_cold and fast (the low-frequency floor), 1.337 at RF. Their junction charge moves vcas by -61 mV and vlow by +51 mV on a carry at slow_cold, and x by at most 42 mV. With the wider stages the gain dip of a carry with the rails' decoupling taken away is 0.77 dB, under code_step_dip's 1 dB, so that planted fault is aimed at code_step_x_sag.
     - stability_coupled_cm at slow_cold and fast; code-step rows, among them code_step_x_sag, which holds the fall of x within 100 mV and catches the planted fault that takes the rails' decoupling away (x 195 mV down at slow_cold with it, 35 mV without); the attempt records of stability_coupled_cm
   * - R34
     - Any error in the merged bench exits it, and so fails its nine rows together at that corner. A fault aimed at one of them would be a crash, not a catch.
     - one failure reads as nine
     - No planted fault is aimed at a row of trimmed, and this section, the README and the configuration say that a failure of trimmed fails its nine rows at that corner.
     - the fault entries; this table
   * - R35
     - The plan as written still ran five searches at typical (trimmed, trim, and three inside tank_trim), three at slow_cold and two or three at fast, and the locked comment that every figure after trim comes from trimmed was untrue.
     - about 1200 CPU-s of duplicate searches, and a wrong statement in a locked file
     - trim_pick_loss at typical reads trimmed, and startup and stability_coupled tune by AC. The searches left are trimmed at every corner, tank_trim at typical (lspread 0, and -6 and +6 each with its nominal reference), trim at fast -6% and slow +6%, and compression at slow.
     - the bench list of signoff/wetcoil.toml; the bench times below

Power-down as built
-------------------

The power-down findings of the plan's review (R25 and R27) were built into the bias cell, the drivers, the detector and the input cell. The built power-down was then checked by single runs of its own benches (power_down, wake_up and the power-down case of stress) at the corners of its rows, with wetcoil_input, wetcoil_detector and the cells drawn before them extracted and wetcoil_bias, wetcoil_steer_drive and wetcoil_decap as schematics, and by reading the netlists for every node that has no path in power-down. R36 to R39 are what those runs found. The power-down was then reviewed by a reviewer who had no part in it, who read the specification, the plan, the netlists and the power-down notes, and ran copies of the benches with every cell extracted: off current from a transient 3 µs after entry (it matches the operating point), every node's level in power-down, the gain pins high and a tone at the input with en low, wake-up at code 1 and with the reference 200 ns late, and power-down entry at three drive levels. R40 is that review's one finding. Wake-up with the reference early, at typical, slow and fast and 85 C, en pulses shorter than the rails' fall, entry at other trim codes and mismatch were not checked.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R25
     - At wake-up the reference charges the pair's gates through their resistors against the coupling capacitors, about 50 ns of slew and then a time constant of 48 ns at slow_cold in the plan, so a wake-up of 200 ns cannot be met.
     - the wake-up time of the plan could not be met
     - The wake-up budget is 500 ns to within 0.5 dB at every corner. With the larger coupling capacitors of the drawn input cell (8.5 pF a side) the slew is about 110 ns, and the gain is within 0.5 dB of its AC value 294 ns after the wake at slow_cold and 206 ns at fast.
     - row wake_up at slow_cold and fast
   * - R27
     - With the mirror cut and the SoC still driving 100 µA into iref, the current flows into the pulled-down gates, or the pin rises to the source's compliance onto the gate of the reference device, and a row that measures vdd alone reads under 1 µA while 100 µA flows.
     - the power-down row could pass while the mode saves nothing
     - An NMOS clamp holds iref at gnd in power-down. The off-current rows count vdd and iref together, with the reference off. The power_down bench also prints the case with the reference left on: 100.6 µA into the clamp at typical, the pin at 15 mV, and no change of the current from vdd. The datasheet says that the SoC must switch its reference with en, and what flows if it does not.
     - rows off_current at typical and off_current_hot at fast and 85 C; the power_down bench's reference_on figures
   * - R36
     - With only vbn pulled down, the pair's gates fall through their 2.1 kΩ resistors against 8.5 pF, so the pair keeps its current for about 40 ns after en falls, while the clamped rails and lines fall within a few ns. At 1.0 V peak differential out and fast, -20 C, the tank still rang at full swing when x had fallen to gnd, and an out unit saw 1.52 V from drain to source.
     - an LV device past 1.5 V on every power-down entry at full swing
     - First, NMOS clamps of 8 µm straight on the pair's gates (wetcoil_input), about 100 Ω against the coupling capacitors, which stop the pair within about 2 ns. The power-down case then read at most 1.38 V, gate and drain, at fast at both temperatures, but R40 showed that so quick a stop overstresses at the input rating. The fix that stands is R40's.
     - rows stress_power_down_gate and stress_power_down_drain at fast, -20 C and 85 C
   * - R37
     - An output stage of the drivers whose PMOS source (vcas) falls to gnd cannot pull its line below its threshold, so every on line would float near 0.4 V in power-down.
     - floating gate lines in power-down
     - An NMOS clamp of 1 µm on every line, on sleep. The lines read 0 V in power-down at every code.
     - the power_down bench's operating point (it prints the held levels); off_current rows
   * - R38
     - The cascode node x has no clamp. With the pair and every cascode off it rests where their leakage balances.
     - a node set by leakage alone
     - None needed: x has a DC path to gnd through the off pair and to vdd through the off units, and rests at 0.11 V at typical and 0.12 V at fast and 85 C, within every device's limits. A clamp on x would load the cascode node, the most sensitive node of the gain.
     - the power_down bench (x_mv)
   * - R39
     - A PMOS pull-up on pdet, the detector mirror's diode node, with its gate on en, held pdet at vdd in power-down. At wake-up the rising en coupled pdet above vdd, where the diode is off and the sink waits for vbn, and the node then rose further with vbn. In the power-down case of stress, trap at 5 ps with the bias cell extracted, pdet reached 1.46 V at 1.32 V of supply and the sink xdetsink saw 1.46 V from drain to source.
     - an LV device within 40 mV of 1.5 V at every wake-up
     - The pull-up is removed. In power-down pdet rests a threshold below vdd through its own diode, which also clamps it at wake-up. The power-down case then reads 1.37 V gate and 1.36 V drain at fast and -20 C with every cell extracted.
     - rows stress_power_down_gate and stress_power_down_drain
   * - R40
     - With every clamp on one net, the gate clamps stopped the pair within about 1 ns, and the spirals' 4 mA a side, released into the tank, lifted the outputs' common mode from 1.387 V to 1.478 V within 0.5 ns while on0 dipped. At fast, -20 C, code 14, trim 7 and the input at the datasheet's rating (0.253 V peak differential at the pins, where steady operation holds at 1.626 V and 1.496 V), an off out unit saw 1.725 V from gate to drain and an out unit 1.505 V from drain to source 0.19 ns after en reached 0. No row saw it, because the power-down case ran at the 1.0 V-out drive only and the rating was taken from steady operation.
     - the rated input overstressed an LV device at every power-down entry
     - The power-down is sequenced in the bias cell. stop, en inverted at once, clamps iref, so the pair turns off through its gate resistors in about 20 ns and the spirals' current decays with it. sleep, which cuts the other branches and clamps the rails, lines, gates and detector pins, follows en through 75 kΩ and 1.35 pF, about 90 ns later, and falls within a few ns at wake-up through a PMOS from stop. The power-down case of the stress bench now runs with the input at the rating instead of at 1.0 V out, through entry, 150 ns of power-down and wake-up. At fast, -20 C it reads 1.626 V and 1.496 V, what steady operation at the same drive reads, so entry adds nothing (`signoff sim signoff/wetcoil.toml stress --corner fast --at temp=-20 --samples 0`, every cell extracted). The finding's runs were made by the reviewer on commit 2ba900b.
     - rows stress_power_down_gate and stress_power_down_drain at fast, -20 C and 85 C

Finding on the input rating
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R41
     - At code 15 the rated input takes an out steering unit past the kit's 1.5 V drain to source at fast and slow_cold.
     - a false rating
     - Rating narrowed to codes 1 to 14.
     - nothing: the stress bench drives codes 1 and 14

Bench times
-----------

Times are wall-clock seconds of each run in the CI run of commit 97cd4c2 (``.ci/run`` in a fresh clone with an empty HOME, ``signoff run signoff/wetcoil.toml`` with all nine cells extracted, eight cores, 3631 s for the whole of CI, which failed at its last step, make datasheet, on a row text that two rows share; that step was rerun on the same run folder after the generator was mended), read from the times of the files that each run wrote. The spec check took 2129 s in all and the five planted faults 1269 s. CI missed its 30-minute aim. Against the CI run of commit 4fb070f, every macro bench now simulates the drawn drivers, bias cell and decap with their extracted wiring, and the benches whose runs did not change took 1.6 to 2.2 times as long (trimmed 643 to 786 s against 326 to 380 s). The new benches add wake_up (about 13 minutes at each of two corners), the power-down run of stress (about 8 minutes at each temperature) and iref_sweep (4 to 8 minutes at two corners). No step or sample was given up to win the time back.

.. list-table::
   :header-rows: 1

   * - Bench
     - Seconds
     - Corner
   * - trimmed
     - 643 to 786
     - each corner
   * - gain_range
     - 37 to 51
     - 10 mismatch samples at typical and 10 at fast
   * - compression
     - 454
     - slow
   * - tank_trim
     - 400 (one search), 758 and 768 (two searches)
     - typical at lspread 0, -6 and +6
   * - tank_model
     - 130 to 182
     - each corner at lspread -6, 0 and +6
   * - stability_coupled
     - 55 and 66
     - fast and slow_cold
   * - trim
     - 307 and 286
     - fast at -6%, slow at +6%
   * - startup
     - 456 and 427
     - fast and slow_cold
   * - stress
     - 678 and 741
     - fast at -20 C and 85 C
   * - code_step
     - 567 and 636
     - fast and slow_cold
   * - supply
     - 167 to 182
     - each corner
   * - wake_up
     - 765 and 761
     - fast and slow_cold
   * - iref_sweep
     - 457 and 253
     - typical and slow
   * - input_match
     - 20
     - typical
   * - power_down
     - 3 to 5
     - typical and fast at 85 C, each of the four code pairs
   * - detector, steer, cm_impedance, spiral, symmetry
     - 0 to 22
     - each corner

The planted faults took 29 s (bias divider, off_current at typical), 97 s (steering, steer_monotonic at every corner with the array rebuilt), 162 s (bank, tank_resonance_model_high), 994 s (rails, code_step_x_sag at slow_cold and fast) and 939 s (weak pull-downs, code_step_settle at slow_cold and fast).

