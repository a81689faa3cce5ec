# Start-up at crossings of the ranges

Made by `make startup-crossings` (scripts/startup_crossings.py) on the schematic of the whole circuit: a 10 us supply ramp, 100 pF and no load, settle time to 0.1 % of the value at 200 us. These runs are outside CI.

| Process | VDD (V) | Temperature (C) | Passives and bipolars | Range (V) | Settle (us) | VREF at the end (V) |
|---|---|---|---|---|---|---|
| ff | 2.7 | -20 | typ | 1.024 | 55.3 | 1.0207 |
| ff | 2.7 | -20 | typ | 2.048 | 63.5 | 2.0413 |
| ff | 3.6 | -20 | bcs | 1.024 | 29.6 | 1.0170 |
| ff | 3.6 | -20 | bcs | 2.048 | 34.4 | 2.0341 |
| ss | 2.7 | 85 | wcs | 1.024 | failed: ended at 0.5434 V | |
| ss | 2.7 | 85 | wcs | 2.048 | failed: ended at 1.1342 V | |
| ss | 3.6 | -20 | wcs | 1.024 | 43.5 | 1.0265 |
| ss | 3.6 | -20 | wcs | 2.048 | 53.8 | 2.0530 |
| tt | 3.3 | -20 | typ | 1.024 | 40.5 | 1.0207 |
| tt | 3.3 | -20 | typ | 2.048 | 48.7 | 2.0413 |
