include = "tests/cases/datasheet/case.limits.toml"

[library]
cells = ["rolvo_core", "rolvo_pass", "rolvo_divider"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "rolvo_core"
layout = "build/layout/{cell}.gds"

[[bench]]
name = "load_step"
command = "true"
cell = ["rolvo_core", "rolvo_pass", "rolvo_divider"]

[[bench]]
name = "loop"
command = "true"
cell = ["rolvo_core", "rolvo_pass", "rolvo_divider"]

[[bench]]
name = "psrr"
command = "true"
cell = ["rolvo_core", "rolvo_pass", "rolvo_divider"]

[[bench]]
name = "dropout"
command = "true"
cell = ["rolvo_core", "rolvo_pass", "rolvo_divider"]

[[bench]]
name = "startup"
command = "true"
cell = ["rolvo_core", "rolvo_pass", "rolvo_divider"]

[[bench]]
name = "line_step"
command = "true"
cell = ["rolvo_core", "rolvo_pass", "rolvo_divider"]

[[bench]]
name = "iq"
command = "true"
cell = ["rolvo_core", "rolvo_pass", "rolvo_divider"]

[[bench]]
name = "trim"
command = "true"
cell = ["rolvo_core", "rolvo_pass", "rolvo_divider"]

[[bench]]
name = "switches"
deck = "tests/cases/datasheet/switches.sp"

[[spec]]
name = "line_peak"
about = "Highest output through an input step"
figure = "line_step.vout_peak"
max = 1.32
unit = "V"
at = {iload = ["0.2m", "10m"]}

[[spec]]
name = "switch_ohm"
about = "On resistance of a trim switch"
figure = "switches.switch_ohm"
max = 100
unit = "Ohm"

[[spec]]
name = "ground_current"
about = "Ground current at no load"
figure = "iq.ignd_ua"
max = 60
unit = "uA"
corners = ["tt"]
reason = "ground current is specified at the typical corner only"
