kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"

[[spec]]
name = "gain"
figure = "sp.gain_db"
min = 11
unit = "dB"

[[spec]]
name = "wake"
figure = "wake.t_wake_ns"
max = 400
unit = "ns"
