# Rows and crossings for the crossing table's tests

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 70
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"

[[spec]]
name = "gain"
figure = "pulse.gain_uv_per_e"
min = 40
unit = "uV/e"
about = "charge gain at the shaper peak"

[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 150
unit = "e rms"
about = "ENC with 100 fF sensor"

[[spec]]
name = "enc_typ"
figure = "noise.enc_e"
max = 90
stretch = true
unit = "e rms"
corners = ["tt"]
reason = "a stretch row at the typical corner"
