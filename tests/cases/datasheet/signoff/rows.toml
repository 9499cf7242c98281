# ----------------------------------------------------------------------------
# rows.toml  rows of the datasheet test, trimmed from the limits
# ----------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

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

[[spec]]
name   = "noise"
figure = "noise.vn_in_uvrms"
max    = 5
unit   = "uVrms"

[[spec]]
name    = "gain"
figure  = "ac.gain_db"
min     = 38.5
max     = 40.5
unit    = "dB"
samples = 30

[[spec]]
name   = "model"
figure = "model.gain_error_db"
max    = 0.3
unit   = "dB"

[[spec]]
name    = "noise_stretch"
figure  = "noise.vn_in_uvrms"
max     = 3
unit    = "uVrms"
corners = ["tt"]
reason  = "the stretch noise is set at typical"
stretch = true
