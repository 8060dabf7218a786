# Power-down

The macro powers down with en low, in two steps. The bias cell inverts en at once into stop, which clamps iref, so vbn falls and the pair's gates follow through their 2.1 kΩ resistors and the pair stops within about 20 ns. About 90 ns after en falls, sleep rises: en reaches the inverter that makes sleep through 75 kΩ and 1.35 pF, and sleep cuts every other branch and clamps the rails, the lines, the pair's gates and the detector's pins. At wake-up stop charges that RC through a PMOS at once, so sleep falls within a few ns of en.

| Branch or node | In power-down | Device |
|---|---|---|
| iref pin | held at gnd by stop | NMOS clamp 4 µm in wetcoil_bias, about 15 mV with the reference left on |
| vbn and the mirror | no current, vbn at gnd through the 500 Ω from iref | none of its own |
| pair gates gatep and gaten | at gnd through the gate resistors, then held by sleep | NMOS clamps 8 µm in wetcoil_input, straight on the gates |
| vcas branch (0.7 kΩ and the long diode) | cut at vdd, vcas held at gnd | PMOS switch 16 µm, NMOS clamp 2 µm |
| vlow replica | no current (its sink takes vbn), vlow held at gnd | NMOS clamp 2 µm |
| gate lines on0 to on3, dump0 to dump3 | held at gnd | NMOS clamp 1 µm on each line in wetcoil_steer_drive |
| vmid divider (120 kΩ) | cut at vdd, vmid at gnd through the lower resistor | PMOS switch 1 µm |
| detector sink bias | no current, pdet a threshold below vdd through its own diode, vdetb held at gnd | NMOS clamp 1 µm |
| detector divider (five rppd) | cut at vdd, the follower gates at gnd through it | PMOS switch 1 µm in wetcoil_detector |
| det and detref | held at gnd | NMOS clamps 1 µm in wetcoil_detector |
| outp and outn | at vdd through the spirals | none |
| trim switches | gates at vdd (closed) or at vmid, now gnd (open), terminals at gnd or vdd | none |

The rails vcas and vlow are clamped at the bias cell and the gate lines at the drivers, because a PMOS output stage whose source falls to gnd cannot hold its line. The cascode node x is left to the off pair and the off cascodes. It rests where their leakage balances, about 0.11 V at typical, and has a DC path to both rails through them.

The order matters because the tank rings at full swing until the pair stops. Rails that fall while the pair still draws current take x to gnd under that swing: with every clamp on one net, an out unit saw 1.52 V from drain to source at fast and -20 C. Clamping the pair's gates at once instead stops the pair within about 1 ns, and the spirals' DC current, released into the tank, lifts the outputs' common mode by about 90 mV. At the input rating that took an off out unit to 1.73 V from gate to drain. The pair is therefore turned off through its own gate resistors, in about 20 ns, and the rails, lines and gate clamps follow only once it is off.

## Reference current

The off-current rows are taken with the reference off, as the SoC must switch its reference with en. A reference left on flows into the clamp on iref and back to gnd. It adds nothing to the current from vdd, and the pin sits about 15 mV above gnd. The SoC's reference source then draws its full 100 µA from its own supply.

## Wake-up

Raising en and the reference together releases every clamp within a few ns. The reference charges vbn and, through the gate resistors, both coupling capacitors of the pair, about 19 pF in all to near 0.55 V, so it slews for roughly 100 ns before the gate bias settles with the 18 ns time constant of the gate resistors. The rails and lines are back within about 20 ns. The gain is within 0.5 dB of its AC value about 300 ns after the wake at slow_cold.

## Verification

| Row | Bench | Condition | Limit |
|---|---|---|---|
| off_current | power_down (operating point, en low, reference off) | typical, gain and trim codes 0 and 15 | at most 1 µA |
| off_current_hot | power_down | fast at 85 C, gain and trim codes 0 and 15 | at most 10 µA |
| wake_up | wake_up (transient, trap at a fixed 10 ps) | slow_cold and fast | within 0.5 dB 500 ns after the wake |
| stress_power_down_gate, stress_power_down_drain | stress (code 14, the input at the datasheet's rating, entry at 6 ns, 150 ns off, wake-up) | fast at -20 C and 85 C | 1.65 V and 1.5 V |

## Results

The CI run of commit 97cd4c2 (`signoff run signoff/wetcoil.toml`, every cell extracted) gave these figures:

| Row | Condition | Figure | Limit |
|---|---|---|---|
| off_current | typical, gain and trim codes 0 and 15 | 0.026 to 0.031 µA | at most 1 µA |
| off_current_hot | fast at 85 C, gain and trim codes 0 and 15 | 1.03 to 1.10 µA | at most 10 µA |
| wake_up | slow_cold | 0.018 dB under the AC gain 500 ns after the wake, within 0.5 dB from 295 ns | at most 0.5 dB |
| wake_up | fast | 0.011 dB under, within 0.5 dB from 206 ns | at most 0.5 dB |
| stress_power_down_gate | fast at -20 C and 85 C, input at 0.253 and 0.354 V peak differential | 1.626 and 1.629 V | at most 1.65 V |
| stress_power_down_drain | the same | 1.496 and 1.447 V | at most 1.5 V |

At the input rating the power-down case reads what steady operation reads at the same drive (1.626 V and 1.496 V at -20 C), so entry, power-down and wake-up add no stress of their own. With the reference left on at typical, 100.6 µA flows into the clamp, the pin sits at 14.6 mV, and the current from vdd does not change. x rests at 112 mV.
