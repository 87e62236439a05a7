[[spec]]
name = "storage"
figure = "steady.vstore_v"
min = 0.8
unit = "V"

[[spec]]
name = "clamp"
figure = "clamp.vstore_max_v"
max = 1.32
unit = "V"

[[spec]]
name = "storage_stretch"
figure = "steady.vstore_v"
min = 1.0
unit = "V"
stretch = true
