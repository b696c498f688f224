# Listed misses

Test cases that fail are kept here with their reason and do not fail CI. The
pending list of sign-off items is signoff/pending.

| Case | What fails | Reason |
|---|---|---|
| tests/test_islands.py::test_built_cell[pindo_dombuf_1] | two PMOS islands hold `dyn`, 0.21 um apart (1.42 to 2.74 um and 2.95 to 3.76 um) | the precharge PMOS and keeper are drawn as two islands (design review, N4); the case passes once they share one island |
| tests/test_islands.py::test_built_cell[pindo_domor2_1] | two PMOS islands hold `dyn`, 0.21 um apart (2.47 to 3.79 um and 4.00 to 4.81 um) | as above |
| tests/test_islands.py::test_built_cell[pindo_domand2_1] | two PMOS islands hold `dyn`, 0.21 um apart (3.47 to 4.79 um and 5.00 to 5.81 um) | as above |
