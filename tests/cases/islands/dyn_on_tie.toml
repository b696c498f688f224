# dyn contacted to an Activ strip that no gate crosses
expect  = "fail"
match   = "the NMOS island at \\(0.000, 0.000; 0.810, 0.300\\) holds dyn but no channel"
kinds   = ["NMOS"]

boxes = [
  ["activ",    0.00,  0.00,  0.81,  0.30],
  ["cont",     0.07,  0.07,  0.23,  0.23],
  ["metal1",   0.02,  0.02,  0.28,  0.28],
]
labels = [
  ["metal1_text", "dyn", 0.15, 0.15],
]
