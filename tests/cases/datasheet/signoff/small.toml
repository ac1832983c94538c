include = "signoff/small.limits.toml"

[library]
cells = ["amp", "osc"]
schematic = "build/netlist/{cell}.spice"

# the drawn oscillator
[[cell]]
name = "osc"
layout = "build/layout/osc.gds"

[[bench]]
name = "gain"
command = "tclsh benches/gain.tcl"
cell = ["amp",
        "osc"]   # both blocks
minutes = 5

[[bench]]
name = "bias"
command = "tclsh benches/bias.tcl"
cell = ["amp"]

[[bench]]
name = "model"
command = "tclsh benches/model.tcl"
cell = ["amp", "osc"]

[[bench]]
name = "rtl"
command = "tclsh benches/rtl.tcl"
no_corners = "an Icarus run has no process corner, # not a comment"

[[spec]]
name = "bias_current"
figure = "bias.current_ua"
max = 50
unit = "uA"
about = "bias current"
