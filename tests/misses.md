# Listed misses

Test cases that fail are kept here with their reason and do not fail CI. The
pending list of sign-off items is signoff/pending.

| Case | What fails | Reason |
|---|---|---|
| none | | No project test fails in the run that last changed this list. |
