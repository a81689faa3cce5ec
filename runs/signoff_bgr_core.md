# Sign-off run of bgr_core

From `signoff run signoff/bgr_core.toml -j 3` on the circuits and layout of the commit that added this file, 3.5 minutes: SIGNOFF OPEN. DRC 0 errors, LVS match, extraction passed, area 103,010 um2, the planted layout fault (tests/faults/dummy_row_active.patch) caught by LVS. The tc row on the extracted core:

| Corner | tc (ppm/C) | Source |
|---|---|---|
| tt | 7.43 | extracted core, post log of the run |
| slow_cold | 28.21 | extracted core, post log of the run |
| fast_hot | no value | the operating point stops with self-heating on (signoff/pending) |

The row reads not measured while fast_hot gives no value. runs/extracted_tc.md gives the stand-in at all three corners.
