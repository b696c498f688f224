# two-finger dyn device (source, dyn, source): both sources lie 0.13 um
# away across the gates in the same island, and the next island is 0.80 um
expect  = "pass"
kinds   = ["NMOS"]
nearest = {NMOS = 0.80}
other   = {NMOS = [2.12, 0.00, 2.93, 0.50]}

boxes = [
  ["activ",    0.00,  0.00,  1.32,  0.50],
  ["gatpoly",  0.34, -0.18,  0.47,  0.68],
  ["gatpoly",  0.85, -0.18,  0.98,  0.68],
  ["cont",     0.58,  0.17,  0.74,  0.33],
  ["metal1",   0.53,  0.12,  0.79,  0.38],
  ["activ",    2.12,  0.00,  2.93,  0.50],
  ["gatpoly",  2.46, -0.18,  2.59,  0.68],
]
labels = [
  ["metal1_text", "dyn", 0.66, 0.25],
]
