# NMOS dyn device, a second device island 0.59 um to its right
expect  = "fail"
match   = "NMOS dyn island .* is 0.590 um from the island at \\(1.400, 0.000; 2.210, 0.500\\), below 0.60 um"
kinds   = ["NMOS"]
nearest = {NMOS = 0.59}

boxes = [
  ["activ",    0.00,  0.00,  0.81,  0.50],
  ["gatpoly",  0.34, -0.18,  0.47,  0.68],
  ["cont",     0.07,  0.17,  0.23,  0.33],
  ["metal1",   0.02,  0.12,  0.28,  0.38],
  ["activ",    1.40,  0.00,  2.21,  0.50],
  ["gatpoly",  1.74, -0.18,  1.87,  0.68],
]
labels = [
  ["metal1_text", "dyn", 0.15, 0.25],
]
