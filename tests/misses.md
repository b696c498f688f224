# Listed misses

Test cases that fail are kept here with their reason and do not fail CI. The
pending list of sign-off items is signoff/pending.

| Case | What fails | Reason |
|---|---|---|
| tests/test_islands.py::test_case[stray_activ_030] | a floating Activ strip 0.30 um from an NMOS `dyn` island, with no poly on it, passes the island test | the stand-in for HR.S takes every Activ island without a channel for a guard ring or tie strip and never measures it; the rule deck must recognise a ring as a closed frame around `dyn` |
