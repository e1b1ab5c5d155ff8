include = "limits.toml"

[[spec]]
name = "trim_lsb_mv"
figure = "trim.trim_lsb_mv"
min = 0.3
max = 0.9
unit = "mV"
samples = 30
about = "threshold rise for one trim code step"
