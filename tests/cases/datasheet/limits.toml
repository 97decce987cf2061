kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 125

[[corner]]
name = "fs"
process = "fs"
vdd = 1.62
temp = 125

[[spec]]
name = "bandwidth"
figure = "bandwidth.f3db_mhz"
min = 100
unit = "MHz"
at = {temp = [-40, 125]}

[[spec]]
name = "model_agreement"
figure = "model.agree_db"
max = 0.2
unit = "dB"
corners = ["tt"]
reason = "the model is compared at the typical corner only"
