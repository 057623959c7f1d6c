kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 12
unit = "dB"
about = "Gain at every corner"

[[spec]]
name = "gain_mm"
figure = "gain.gain_db"
min = 12
unit = "dB"
samples = 5
about = "Gain under mismatch"

[[spec]]
name = "rise_low"
figure = "testpin.rise_ua"
min = 0
unit = "uA"
corners = ["tt", "ss"]
samples = 4
statistic = "3sigma"
about = "Rise, lowest mean - 3 sigma"

[[spec]]
name = "model_on"
figure = "model.imr3_on_dbc"
stretch = true
unit = "dBc"
corners = ["tt"]
about = "Model IMR3"

[[goal]]
figure = "model_error"
value = "abs(spec.model_on - spec.gain)"
max = 2

[[goal]]
figure = "gain_spread"
value = "spec.gain_mm / spec.gain"
min = 0.5
