# ----------------------------------------------------------------------------
# radsil.toml  channel configuration of the datasheet test
# ----------------------------------------------------------------------------

include = "signoff/rows.toml"

[models]
no_liberty = "an analog channel has no Liberty view; its [[spec]] rows judge the transistors"

[library]
cells     = ["radsil_ota", "radsil_cmfb", "radsil_capfb", "radsil_pseudores", "radsil_bias"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name       = "radsil_ota"
layout     = "build/layout/radsil_ota.gds"
parasitics = "c"

[[cell]]
name       = "radsil_cmfb"
layout     = "build/layout/radsil_cmfb.gds"
parasitics = "c"

[[cell]]
name       = "radsil_pseudores"
layout     = "build/layout/radsil_pseudores.gds"
parasitics = "c"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "bias"
deck = "benches/blocks/bias.sp"

[[bench]]
name = "pseudores"
deck = "benches/pseudores.sp"

[[bench]]
name    = "model"
command = "python3 scripts/model_bench.py"
cell    = ["radsil_ota", "radsil_cmfb", "radsil_capfb", "radsil_pseudores", "radsil_bias"]

[[spec]]
name   = "bias_supply"
figure = "bias.i_core_155_pct"
min    = 90
unit   = "%"

[[spec]]
name   = "rpr_low"
figure = "pseudores.rpr_ohm"
min    = 1e12
unit   = "ohm"

[[spec]]
name   = "model_gain"
figure = "model.gain_db"
min    = 38.5
max    = 40.5
unit   = "dB"
