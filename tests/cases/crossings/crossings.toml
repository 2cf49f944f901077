include = "tests/cases/rows.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 2.7
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "cold"
process = "sf"
vdd = 2.7
temp = -40
