kind = "analog"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 20.0
unit = "dB"

[[spec]]
name = "band"
figure = "model.band_mhz"
min = 1.0
max = 2.0
unit = "MHz"

[[spec]]
name = "hot"
figure = "gain.gain_db"
min = 25.0
stretch = true
