# the ring of ring_030 with a poly strip across its right bar, so the ring
# holds a channel, counts as a device island and is 0.30 um away
expect  = "fail"
match   = "is 0.300 um from the island at \\(-0.600, -0.600; 1.410, 1.100\\)"
kinds   = ["NMOS"]
nearest = {NMOS = 0.30}

boxes = [
  ["activ",   -0.60, -0.60,  1.41, -0.30],
  ["activ",   -0.60,  0.80,  1.41,  1.10],
  ["activ",   -0.60, -0.30, -0.30,  0.80],
  ["activ",    1.11, -0.30,  1.41,  0.80],
  ["psd",     -0.63, -0.63,  1.44,  1.13],
  ["gatpoly",  0.98,  0.10,  1.60,  0.23],
  ["activ",    0.00,  0.00,  0.81,  0.50],
  ["gatpoly",  0.34, -0.18,  0.47,  0.68],
  ["cont",     0.07,  0.17,  0.23,  0.33],
  ["metal1",   0.02,  0.12,  0.28,  0.38],
  ["activ",    2.01,  0.00,  2.82,  0.50],
  ["gatpoly",  2.35, -0.18,  2.48,  0.68],
]
labels = [
  ["metal1_text", "dyn", 0.15, 0.25],
]
