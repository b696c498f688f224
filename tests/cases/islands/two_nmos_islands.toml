# two NMOS dyn devices in separate islands 1.00 um apart, drains joined on
# Metal1
expect  = "fail"
match   = "2 NMOS islands hold dyn, the circuit allows 1"
kinds   = ["NMOS"]
nearest = {NMOS = 1.00}
counts  = {NMOS = 2, PMOS = 0}

boxes = [
  ["activ",    0.00,  0.00,  0.81,  0.50],
  ["gatpoly",  0.34, -0.18,  0.47,  0.68],
  ["cont",     0.07,  0.17,  0.23,  0.33],
  ["activ",    1.81,  0.00,  2.62,  0.50],
  ["gatpoly",  2.15, -0.18,  2.28,  0.68],
  ["cont",     1.88,  0.17,  2.04,  0.33],
  ["metal1",   0.02,  0.12,  2.09,  0.38],
]
labels = [
  ["metal1_text", "dyn", 0.15, 0.25],
]
