include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["lintrel_csa", "lintrel_sf"]
schematic = "netlists/{cell}.sp"

[[cell]]
name = "lintrel_csa"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "pulse"
deck = "benches/pulse.sp"

[[spec]]
name = "recovery_tt"
about = "Baseline back within 2 mV 2 us after 30 fC with 20 nA, at tt"
figure = "recovery.settle_mv"
max = 2
unit = "mV"
corners = ["tt"]
stretch = true
