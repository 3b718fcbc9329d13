kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "access_time"
figure = "search.t_access_ns"
max = 4.5
unit = "ns"
cell = "colslice"

[[spec]]
name = "bl_split"
figure = "search.split_mv"
min = 90
unit = "mV"
cell = "colslice"

[[spec]]
name = "cell_snm"
figure = "snm.snm_mv"
min = 110
unit = "mV"
samples = 50
statistic = "3sigma"
corners = ["tt", "ss_cold"]

[[spec]]
name = "sa_offset_sigma"
figure = "sa_offset.offset_mv"
max = 12
unit = "mV"
samples = 50
statistic = "sigma"

[[spec]]
name = "model_agreement"
figure = "model.error_pct"
max = 10
unit = "%"
cell = "colslice"

[[spec]]
name = "read_0v9_stretch"
figure = "search.errors"
max = 0
cell = "colslice"
corners = ["tt"]
at = { vdd = 0.9 }
stretch = true
