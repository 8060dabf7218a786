# a few rows of the macro's configuration, for the datasheet generator's tests
include = "signoff/corners.toml"

[[bench]]
name = "trimmed"
command = "tclsh benches/trimmed.tcl"

[[bench]]
name = "compression"
command = "tclsh benches/compression.tcl"

[[bench]]
name = "tank_trim"
command = "tclsh benches/tank_trim.tcl"

[[bench]]
name = "stress"
command = "tclsh benches/stress.tcl"

[[bench]]
name = "spiral"
deck = "benches/spiral.sp"
no_corners = "the spiral model follows from its geometry"

[[spec]]
name = "gain"
figure = "trimmed.gain_db"
min = 12
unit = "dB"
about = "Voltage gain at 2.44 GHz, maximum code, picked trim code"

[[spec]]
name = "gain_step"
figure = "trimmed.step_error_db"
max = 0.5
unit = "dB"
about = "Worst gain error of codes 1 to 15 against 20log(code/15)"

[[spec]]
name = "compression"
figure = "compression.p1db_vpk"
min = 0.7
unit = "V"
corners = ["slow"]
about = "Output 1 dB compression, peak differential"

[[spec]]
name = "tank_resonance"
figure = "tank_trim.f_error_pct"
max = 3
unit = "%"
at = {lspread = [-6, 0, 6]}
corners = ["typical"]
about = "Resonance error after trim, transistors"

[[spec]]
name = "model_agreement"
figure = "trimmed.model_error_db"
max = 0.5
unit = "dB"
about = "Model gain against transistors at 2.44 GHz"

[[spec]]
name = "spiral_inductance"
figure = "spiral.l_nh"
min = 3.5
max = 6
unit = "nH"
corners = ["typical"]
about = "Inductance of the chosen spiral at 2.44 GHz"

[[spec]]
name = "stress_gate"
figure = "stress.gate_v"
max = 1.65
unit = "V"
corners = ["fast"]
at = {temp = [-20, 85]}
about = "Largest gate voltage, past compression"

[[spec]]
name = "stress_gate_swing"
figure = "stress.swing_gate_v"
max = 1.65
unit = "V"
corners = ["fast"]
at = {temp = [-20, 85]}
about = "Largest gate voltage, 1.0 V peak differential out"
