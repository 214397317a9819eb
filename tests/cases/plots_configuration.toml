# The specification's rows and the read path's own row, as signoff/seltide.toml has them.
include = "signoff/seltide.limits.toml"

[[spec]]
name = "read_path_split"
figure = "read_path.split_mv"
min = 120
unit = "mV"
samples = 50
statistic = "3sigma"
corners = ["tt", "ss_cold"]
about = "Bitline split of one data column at SAE, row 0 holding 0 and 1, mean less three sigma"
