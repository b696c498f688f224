# second device island off the dyn island's corner, 0.36 um across and
# 0.47 um up, so 0.592030 um corner to corner
expect  = "fail"
match   = "is 0.592 um from the island"
kinds   = ["NMOS"]
nearest = {NMOS = 0.592030}

boxes = [
  ["activ",    0.00,  0.00,  0.81,  0.50],
  ["gatpoly",  0.34, -0.18,  0.47,  0.68],
  ["cont",     0.07,  0.17,  0.23,  0.33],
  ["metal1",   0.02,  0.12,  0.28,  0.38],
  ["activ",    1.17,  0.97,  1.98,  1.47],
  ["gatpoly",  1.51,  0.79,  1.64,  1.65],
]
labels = [
  ["metal1_text", "dyn", 0.15, 0.25],
]
