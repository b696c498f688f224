# PMOS dyn device in NWell, a second device island 0.60 um to its right
expect  = "pass"
kinds   = ["PMOS"]
nearest = {PMOS = 0.60}
other   = {PMOS = [1.41, 0.00, 2.22, 0.50]}

boxes = [
  ["nwell",   -0.31, -0.31,  2.53,  0.81],
  ["activ",    0.00,  0.00,  0.81,  0.50],
  ["gatpoly",  0.34, -0.18,  0.47,  0.68],
  ["cont",     0.07,  0.17,  0.23,  0.33],
  ["metal1",   0.02,  0.12,  0.28,  0.38],
  ["activ",    1.41,  0.00,  2.22,  0.50],
  ["gatpoly",  1.75, -0.18,  1.88,  0.68],
]
labels = [
  ["metal1_text", "dyn", 0.15, 0.25],
]
