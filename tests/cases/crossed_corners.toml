# Crossings of the specification's ranges (supplies 5% either way, -20 to 85 C, MOS tt/ss/ff,
# resistors, capacitors and HBT typ/bcs/wcs) that the locked corners do not reach. Each block's
# shortest bench runs here once, by hand, outside CI. The locked corners are not changed.

[[corner]]
name = "slow_cold_high"
process = "ss"
vdd = 1.26
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vcc = 2.625 }

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.14
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vcc = 2.375 }

[[corner]]
name = "fastmos_slowpass_cold"
process = "ff"
vdd = 1.26
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vcc = 2.625 }

[[corner]]
name = "fastmos_slowpass_hot"
process = "ff"
vdd = 1.14
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vcc = 2.375 }

[[corner]]
name = "slowmos_fastpass_hot"
process = "ss"
vdd = 1.14
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vcc = 2.375 }

[[corner]]
name = "slowmos_fastpass_cold"
process = "ss"
vdd = 1.26
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vcc = 2.625 }
