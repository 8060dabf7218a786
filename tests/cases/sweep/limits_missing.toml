[[spec]]
name = "tank_resonance_model"
figure = "tank_model.f_error_pct"
max = 3
unit = "%"

[[spec]]
name = "tank_gain"
figure = "tank_trim.gain_delta_db"
max = 0.5
unit = "dB"
