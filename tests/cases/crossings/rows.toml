# ----------------------------------------------------------------------------
# rows.toml  rows for the tests of the crossings table
# ----------------------------------------------------------------------------

[[spec]]
name   = "noise"
figure = "noise.vn_in_uvrms"
max    = 5
unit   = "uVrms"
about  = "input-referred noise from 1 Hz to 500 Hz"

[[spec]]
name   = "function"
figure = "function.gain_db"
min    = 38.5
max    = 40.5
unit   = "dB"
about  = "gain of a 100 Hz sine through the whole channel in transient"

[[spec]]
name   = "ota_gain"
figure = "ota.dc_gain_db"
min    = 75
unit   = "dB"
about  = "open-loop differential DC gain of the OTA"

[[spec]]
name   = "rpr_low"
figure = "pseudores.rpr_ohm"
min    = 1e12
unit   = "ohm"
about  = "pseudo-resistor at 10 mV, so the lower corner stays under 1 Hz"

[[spec]]
name    = "rpr_mismatch"
figure  = "pseudores.rpr_ohm"
min     = 1e12
unit    = "ohm"
samples = 30
about   = "pseudo-resistor at 10 mV under mismatch at 70 C"
