# A small configuration for tests/test_datasheet.py: rows of each source kind.
[[spec]]
name = "read_access"
figure = "read.t_access_ns"
max = 8
unit = "ns"
about = "read access (transistors, extracted tile)"

[[spec]]
name = "hold_snm"
figure = "hsnm.snm_mv"
min = 150
unit = "mV"
about = "hold SNM (schematic)"

[[spec]]
name = "strike_6t"
figure = "strike.flips_6t"
min = 2
about = "a plain 6T cell flips (transistors)"

[[spec]]
name = "model_access"
figure = "model.t_access_err_pct"
max = 15
about = "model's read access within 15 % (model)"

[[spec]]
name = "qn_spacing"
figure = "spacing.qn_min_um"
min = 1.5
about = "QN's drains to S0's and S1's (layout)"
