kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -20

[[bench]]
name = "trim"
command = "tclsh wetcoil.tcl trim"

[[spec]]
name = "trim_peak_fast"
figure = "trim.trim_peak"
min = 1
max = 14
unit = "code"
corners = ["fast"]
at = {lspread = -6}
reason = "the highest resonance of the range"

[[spec]]
name = "trim_peak_slow"
figure = "trim.trim_peak"
min = 1
max = 14
unit = "code"
corners = ["slow"]
at = {lspread = 6}
reason = "the lowest resonance of the range"

[[spec]]
name = "trim_pick_loss_fast"
figure = "trim.pick_loss_db"
max = 0.05
unit = "dB"
corners = ["fast"]
at = {lspread = -6}
reason = "the highest resonance of the range"

[[spec]]
name = "trim_code_spread"
figure = "trim.trim_code"
min = 1
max = 14
unit = "code"
at = {lspread = [-6, 6]}
