# rows for the results-table tests
[[spec]]
name   = "floor"
figure = "vco.f_high_ghz"
min    = 5.1
unit   = "GHz"

[[spec]]
name   = "window"
figure = "model.bandwidth_mhz"
min    = 4
max    = 8
unit   = "MHz"

[[spec]]
name   = "open"
figure = "spur.ref_spur_dbc"
max    = -42
unit   = "dBc"
