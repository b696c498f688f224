# NMOS dyn device and a floating Activ strip 0.30 um to its right, with no
# poly on it and no ring around the device; HR.S must fail
expect  = "fail"
match   = "NMOS dyn island .* is 0.300 um from the island at \\(1.110, 0.000; 1.410, 0.500\\), below 0.60 um"
kinds   = ["NMOS"]
miss    = "an Activ island with no channel is taken for a guard ring and never measured, so a stray strip beside a dyn island passes"

boxes = [
  ["activ",    0.00,  0.00,  0.81,  0.50],
  ["gatpoly",  0.34, -0.18,  0.47,  0.68],
  ["cont",     0.07,  0.17,  0.23,  0.33],
  ["metal1",   0.02,  0.12,  0.28,  0.38],
  ["activ",    1.11,  0.00,  1.41,  0.50],
]
labels = [
  ["metal1_text", "dyn", 0.15, 0.25],
]
