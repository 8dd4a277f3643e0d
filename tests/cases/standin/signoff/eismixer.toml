include = "signoff/eismixer.limits.toml"

[[spec]]
name = "stab_margin_lin"
figure = "stab.margin_lin"
min = 0.2
unit = "1"
about = "the same in the linearity range"

[[spec]]
name = "power_lin"
figure = "power.p_lin_mw"
max = 100
unit = "mW"

[[fault]]
patch = "tests/faults/buffer_sink_resistor.patch"
build = "make netlist"
fails = "spec:power_lin"
