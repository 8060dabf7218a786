[[spec]]
name = "tank_resonance_model"
figure = "tank_model.f_error_pct"
max = 3%
unit = "%"

[[spec]]
name = "tank_gain_model"
figure = "tank_model.gain_delta_db"
max = 0.5
unit = "dB"
