# ======================================================================
# config.toml            Small specification for the datasheet tests
# ======================================================================

name = "bdrv"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27
params  = {iovdd = 3.3}

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.08
temp    = 125
params  = {iovdd = 3.0}

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.32
temp    = -40
params  = {iovdd = 3.6}

[[spec]]
name   = "swing_plain"
figure = "tx_plain.swing_v"
min    = 0.6
unit   = "V"
about  = "differential swing into the standard load, settled, smaller polarity"

[[spec]]
name   = "rate_plain"
figure = "tx_plain.rate_mbps"
min    = 400
unit   = "Mb/s"

[[spec]]
name    = "swing_temps_typeb"
figure  = "tx_typeb.swing_v"
min     = 0.6
unit    = "V"
corners = ["tt"]
at      = {temp = [-40, 27, 125]}

[[spec]]
name    = "kit_swing"
figure  = "kit_tx.swing_v"
unit    = "V"
corners = ["tt"]
at      = {temp = [-40, 27, 125]}
stretch = true

[[spec]]
name   = "bias_drop"
figure = "bias.drop_mv"
max    = 50
unit   = "mV"

[[spec]]
name   = "term_r"
figure = "term.r_ohm"
min    = 85
max    = 115
unit   = "ohm"

[[spec]]
name   = "swing_typeb_x2"
figure = "tx_typeb_x2.swing_v"
min    = 1.0
unit   = "V"

[[spec]]
name    = "delay_tt_typeb_x2"
figure  = "tx_typeb_x2.delay_ns"
max     = 1.2
unit    = "ns"
corners = ["tt"]
