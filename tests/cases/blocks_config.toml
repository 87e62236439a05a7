[library]
cells = ["hakus_rect", "hakus_div", "hakus_reg", "hakus_det", "hakus_sw", "hakus_bias"]

[[cell]]
name = "hakus_reg"
layout = "build/gds/hakus_reg.gds"

[[bench]]
name = "threshold"
deck = "bench/threshold.sp"

[[bench]]
name = "arming"
deck = "bench/dev_reg.sp"

[[bench]]
name = "model"
command = "python3 -m hakus.model_bench"
cell = ["hakus_rect", "hakus_bias"]
