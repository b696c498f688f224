[[spec]]
name    = "hold_low_dombuf"
max     = 10
unit    = "% of VDD"
