# ----------------------------------------------------------------------------
# radsil_core.toml  drawn-block configuration of the datasheet test
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[library]
cells      = ["radsil_ota", "radsil_cmfb", "radsil_pseudores"]
layout     = "build/layout/{cell}.gds"
schematic  = "build/xschem/{cell}.spice"
parasitics = "c"

[[cell]]
name      = "radsil_bias"
layout    = ""
schematic = "build/xschem/radsil_bias.spice"

[[cell]]
name      = "radsil_capfb"
layout    = ""
schematic = "build/xschem/radsil_capfb.spice"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.62
temp    = 0
res     = "high"
cap     = "high"

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 1.98
temp    = 70
res     = "low"
cap     = "low"

[[bench]]
name = "ota"
deck = "benches/blocks/ota_alone.sp"

[[spec]]
name   = "ota_gain"
figure = "ota.dc_gain_db"
min    = 75
unit   = "dB"
cell   = "radsil_ota"
