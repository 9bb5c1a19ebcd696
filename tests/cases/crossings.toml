# Crossings of the specification's ranges, for one run of each block's shortest bench
include = "signoff/oratank.toml"
name = "crossings"

[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 1.26
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.14
temp = 100
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_cold_bcs"
process = "ss"
vdd = 1.14
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_hot_wcs"
process = "ff"
vdd = 1.26
temp = 100
res = "wcs"
cap = "wcs"
hbt = "wcs"
