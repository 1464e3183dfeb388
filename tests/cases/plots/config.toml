# ==========================================================================
# config.toml    Plots test configuration with its include
# ==========================================================================
include = "tests/cases/plots/limits.toml"

[library]
cells     = ["sample_switch", "cdac", "preamp", "latch", "bias"]
schematic = "spice/{cell}.sp"

[[cell]]
name   = "preamp"
layout = "build/gds/preamp.gds"

[[bench]]
name = "convert"
deck = "benches/convert.sp"

[[bench]]
name = "sample_switch"
deck = "benches/sample_switch.sp"

[[bench]]
name    = "model"
command = "python3 measure/model.py"

[[spec]]
name    = "track"
figure  = "sample_switch.track_lsb"
unit    = "LSB"
stretch = true

[[spec]]
name    = "ron"
figure  = "sample_switch.ron_ohm"
max     = 2000
unit    = "Ohm"
corners = ["ss_cold"]
reason  = "slow cold corner only"
stretch = true

[[spec]]
name    = "charge_1v08"
figure  = "convert.charge_lsb"
max     = 0.1
unit    = "LSB"
at      = {vdd = 1.08}
corners = ["ff_hot"]
reason  = "fast hot corner at the low supply"
stretch = true

[[spec]]
name      = "offset_sigma"
figure    = "convert.vos_mv"
max       = 3
unit      = "mV"
samples   = 30
statistic = "sigma"
corners   = ["tt"]
reason    = "mismatch at the typical corner"
stretch   = true
