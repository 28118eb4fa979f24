[[cell]]
name = "rx_ctle"
layout = "build/layout/rx_ctle.gds"

[[bench]]
name = "lane"
command = "python3 benches/lane.py"
cell = ["rx_term", "rx_ctle"]

[[bench]]
name = "model"
command = "python3 benches/model_bench.py"
cell = ["rx_term"]

[[bench]]
name = "clock_lane"
command = "python3 benches/clock_lane.py"
cell = ["rx_term"]

[[spec]]
name = "prbs_corners"
figure = "lane.errors"
max = 0
unit = "bits"
about = "lane errors"

[[spec]]
name = "eye_width_1g"
figure = "model.eye_width_1g_ui"
min = 0.6
unit = "UI"
about = "eye width"

[[spec]]
name = "clock_phase"
figure = "clock_lane.phase_ps"
min = -25
max = 25
unit = "ps"
about = "odd phase"
