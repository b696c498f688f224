# dyn island half inside NWell
expect  = "fail"
match   = "straddles the NWell edge"
kinds   = ["NMOS"]

boxes = [
  ["nwell",    0.40, -0.31,  1.12,  0.81],
  ["activ",    0.00,  0.00,  0.81,  0.50],
  ["gatpoly",  0.34, -0.18,  0.47,  0.68],
  ["cont",     0.07,  0.17,  0.23,  0.33],
  ["metal1",   0.02,  0.12,  0.28,  0.38],
]
labels = [
  ["metal1_text", "dyn", 0.15, 0.25],
]
