# precharge PMOS and keeper in two islands 0.21 um apart, both with their
# drain on dyn, the keeper's drain facing the precharge PMOS's source
expect  = "fail"
match   = "2 PMOS islands hold dyn, the circuit allows 1"
kinds   = ["PMOS"]
nearest = {PMOS = 0.21}
counts  = {NMOS = 0, PMOS = 2}

boxes = [
  ["nwell",   -0.31, -0.31,  2.14,  0.81],
  ["activ",    0.00,  0.00,  0.81,  0.50],
  ["gatpoly",  0.34, -0.18,  0.47,  0.68],
  ["cont",     0.07,  0.17,  0.23,  0.33],
  ["activ",    1.02,  0.00,  1.83,  0.30],
  ["gatpoly",  1.36, -0.18,  1.49,  0.48],
  ["cont",     1.09,  0.07,  1.25,  0.23],
  ["metal1",   0.02,  0.02,  1.30,  0.38],
]
labels = [
  ["metal1_text", "dyn", 0.15, 0.25],
]
