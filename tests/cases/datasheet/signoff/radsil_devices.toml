# ----------------------------------------------------------------------------
# radsil_devices.toml  device configuration of the datasheet test
# ----------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[library]
cells     = ["radsil_ota", "radsil_cmfb", "radsil_capfb", "radsil_pseudores", "radsil_bias"]
schematic = "build/xschem/{cell}.spice"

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
name = "op"
deck = "benches/op.sp"

[[spec]]
name   = "headroom"
figure = "op.margin_min_mv"
min    = 50
unit   = "mV"
at     = {temp = [0, 70]}
