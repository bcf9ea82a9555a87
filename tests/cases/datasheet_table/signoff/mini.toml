include = "signoff/mini.limits.toml"

[[spec]]
name = "read_swing"
figure = "access.bitline_swing_mv"
max = 400
unit = "mV"
about = "Lowest bitline of a read"
