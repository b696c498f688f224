[[spec]]
name    = "hold_low_dombuf"
figure  = "hold_dombuf.x_peak_pct
max     = 10
