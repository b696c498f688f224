# device islands 0.70 um left and 0.65 um right of the dyn island, the
# farther one drawn first
expect  = "pass"
kinds   = ["NMOS"]
nearest = {NMOS = 0.65}
other   = {NMOS = [1.46, 0.00, 2.27, 0.50]}

boxes = [
  ["activ",   -1.51,  0.00, -0.70,  0.50],
  ["gatpoly", -1.17, -0.18, -1.04,  0.68],
  ["activ",    1.46,  0.00,  2.27,  0.50],
  ["gatpoly",  1.80, -0.18,  1.93,  0.68],
  ["activ",    0.00,  0.00,  0.81,  0.50],
  ["gatpoly",  0.34, -0.18,  0.47,  0.68],
  ["cont",     0.07,  0.17,  0.23,  0.33],
  ["metal1",   0.02,  0.12,  0.28,  0.38],
]
labels = [
  ["metal1_text", "dyn", 0.15, 0.25],
]
