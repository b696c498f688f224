# dyn label placed where there is no Metal1
expect  = "fail"
match   = "no net labelled dyn"
kinds   = ["NMOS"]

boxes = [
  ["activ",    0.00,  0.00,  0.81,  0.50],
  ["gatpoly",  0.34, -0.18,  0.47,  0.68],
  ["cont",     0.07,  0.17,  0.23,  0.33],
  ["metal1",   0.02,  0.12,  0.28,  0.38],
]
labels = [
  ["metal1_text", "dyn", 1.50, 1.50],
]
