kind = "models"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "window"
figure = "dc.offset_mv"
min = -5
max = 5
unit = "mV"
stretch = true
