kind = "models"
kit = "sky130"

[[spec]]
name = "read_noise"
figure = "noise.read_noise_e"
max = 50
unit = "e-"

[[spec]]
name = "read_noise_stretch"
figure = "noise.read_noise_e"
max = 35
unit = "e-"
stretch = true

[[spec]]
name = "ota_stability"
figure = "stability.phase_margin_deg"
min = 60
unit = "deg"

[[spec]]
name = "typical_only"
figure = "noise.ota_e"
max = 1
unit = "e-"
corners = ["tt"]
reason = "held at the typical corner alone"

[[spec]]
name = "sampled"
figure = "noise.column_e"
samples = 30
statistic = "sigma"
max = 1
unit = "e-"

[[spec]]
name = "elsewhere"
figure = "column.bin_errors"
max = 0
