# ----------------------------------------------------------------------------
# config.toml  two crossings for the tests of the crossings table
# ----------------------------------------------------------------------------

include = "rows.toml"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = 0
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 70
res     = "low"
cap     = "low"
