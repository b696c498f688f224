# the circuit has PMOS and NMOS on dyn, but only the NMOS island is drawn
expect  = "fail"
match   = "0 PMOS islands hold dyn, the circuit allows 1"
nearest = {NMOS = 0.60}
counts  = {NMOS = 1, PMOS = 0}

boxes = [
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
