# a locked table of three corners

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
params = {coil_q = 11}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
params = {coil_q = 10}

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
params = {coil_q = 12}

[[spec]]
name = "gain_max"
figure = "gain.gain_db"
max = 40
unit = "dB"
about = "gain, upper bound"

[[spec]]
name = "gain_min"
figure = "gain.gain_db"
min = 30
unit = "dB"
about = "gain, lower bound"

[[spec]]
name = "spread"
figure = "gain.spread_deg"
max = 4
unit = "deg"
samples = 3
about = "phase spread under mismatch"

[[spec]]
name = "settle"
figure = "model.settle_us"
max = 2
unit = "us"
corners = ["tt", "ss"]
reason = "two corners"
about = "settling, worst of both ends"

[[spec]]
name = "margin"
figure = "model.margin_deg"
min = 45
unit = "deg"
corners = ["tt", "ss"]
reason = "two corners"
about = "phase margin, worst of both ends"

[[spec]]
name = "power_stretch"
figure = "gain.power_mw"
max = 1
unit = "mW"
corners = ["tt"]
stretch = true
reason = "typical alone"
about = "power, stretch goal"

[[spec]]
name = "reset"
figure = "rtl.unknown_outputs"
max = 0
corners = ["tt"]
reason = "no process corner"
about = "unknown outputs after reset"

[[spec]]
name = "flow_slack"
figure = "flow.slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
about = "worst setup slack"

[[spec]]
name = "flow_power"
figure = "flow.power_mw"
max = 0.5
unit = "mW"
corners = ["tt"]
stretch = true
reason = "the flow estimates its own power"
about = "logic power"

[[spec]]
name = "area"
figure = "osc.area_um2"
max = 5000
unit = "um2"
stretch = true
about = "oscillator area"

[[goal]]
figure = "total_mw"
value = "spec.power_stretch + spec.flow_power"
max = 2
