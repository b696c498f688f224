# ---------------------------------------------------------------------------
# droop_rows.toml  the droop rows of pindo_domao22_1, for tests
# ---------------------------------------------------------------------------

[[spec]]
name    = "droop_domao22"
figure  = "droop_domao22.droop_mv"
max     = 50
unit    = "mV"

[[spec]]
name    = "margin_domao22"
figure  = "droop_domao22.margin_v"
min     = 0.30
unit    = "V"
