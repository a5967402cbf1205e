kind = "analog"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "s11"
figure = "s11.s11_max_db"
max = -7
unit = "dB"

[[spec]]
name = "s11_stretch"
figure = "s11.s11_max_db"
max = -10
stretch = true

[[bench]]
name = "s11"
max = 3

[[bench]]
name = "detector"
max = 2
