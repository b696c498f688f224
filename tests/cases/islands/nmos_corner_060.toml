# second device island off the dyn island's corner, 0.36 um across and
# 0.48 um up, so 0.60 um corner to corner
expect  = "pass"
kinds   = ["NMOS"]
nearest = {NMOS = 0.60}

boxes = [
  ["activ",    0.00,  0.00,  0.81,  0.50],
  ["gatpoly",  0.34, -0.18,  0.47,  0.68],
  ["cont",     0.07,  0.17,  0.23,  0.33],
  ["metal1",   0.02,  0.12,  0.28,  0.38],
  ["activ",    1.17,  0.98,  1.98,  1.48],
  ["gatpoly",  1.51,  0.80,  1.64,  1.66],
]
labels = [
  ["metal1_text", "dyn", 0.15, 0.25],
]
