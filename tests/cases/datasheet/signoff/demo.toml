include = "signoff/demo.limits.toml"

[[cell]]
name = "cell12t"
schematic = "spice/{cell}.sp"

[[cell]]
name = "tile2x4"
schematic = "spice/{cell}.sp"
layout = "build/gds/{cell}.gds"
parasitics = "c"

[[bench]]
name = "read"
deck = "benches/read.sp"

[[bench]]
name = "hsnm"
deck = "benches/hsnm.sp"

[[bench]]
name = "strike"
deck = "benches/strike.sp"

[[bench]]
name = "qcrit"
command = "true"
cell = ["cell12t"]

[[spec]]
name = "qcrit_s0"
figure = "qcrit.s0_fc"
unit = "fC"
about = "critical charge of S0 (transistors)"
