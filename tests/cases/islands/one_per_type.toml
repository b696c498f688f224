# one NMOS and one PMOS dyn island joined on Metal1, each with a device
# island beside it, 0.70 um (NMOS) and 0.65 um (PMOS) away
expect  = "pass"
nearest = {NMOS = 0.70, PMOS = 0.65}
counts  = {NMOS = 1, PMOS = 1}

boxes = [
  ["activ",    0.00,  0.00,  0.81,  0.50],
  ["gatpoly",  0.34, -0.18,  0.47,  0.68],
  ["cont",     0.07,  0.17,  0.23,  0.33],
  ["activ",    1.51,  0.00,  2.32,  0.50],
  ["gatpoly",  1.85, -0.18,  1.98,  0.68],
  ["nwell",   -0.31,  1.29,  2.58,  2.41],
  ["activ",    0.00,  1.60,  0.81,  2.10],
  ["gatpoly",  0.34,  1.42,  0.47,  2.28],
  ["cont",     0.07,  1.77,  0.23,  1.93],
  ["activ",    1.46,  1.60,  2.27,  2.10],
  ["gatpoly",  1.80,  1.42,  1.93,  2.28],
  ["metal1",   0.02,  0.12,  0.28,  1.98],
]
labels = [
  ["metal1_text", "dyn", 0.15, 0.25],
]
