# ==========================================================================
# limits.toml    Corners and rows of the plots test configuration
# ==========================================================================
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.08
temp    = -40

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.32
temp    = 85

[[spec]]
name   = "linearity"
figure = "convert.max_err_lsb"
max    = 1
unit   = "LSB"

[[spec]]
name    = "power"
figure  = "convert.power_uw"
max     = 150
unit    = "uW"
corners = ["tt"]
reason  = "typical corner only"

[[spec]]
name   = "sndr"
figure = "model.sndr_db"
min    = 55
unit   = "dB"

[[spec]]
name    = "linearity_mismatch"
figure  = "convert.max_err_lsb"
max     = 1
unit    = "LSB"
samples = 3
corners = ["tt"]
reason  = "mismatch at the typical corner"
