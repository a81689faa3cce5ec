# RC sweep of bgr_core at tt

Made by `make rc-sweep` (scripts/rc_sweep.py) on the schematic of the whole circuit at tt. R2 is retuned at each point for equal VREF at the ends of the range (netlist: RC 12000 ohm, R2 23836 ohm).

| RC (ohm) | retuned R2 (ohm) | tc_ppm | I(Q3) at -20 C (uA) | I(Q3) at 85 C (uA) |
|---|---|---|---|---|
| 6000 | 23353 | 59.44 | 7.549 | 8.421 |
| 8000 | 23022 | 0.71 | 7.598 | 8.333 |
| 10000 | 23484 | 0.78 | 7.691 | 8.292 |
| 12000 | 23836 | 0.93 | 7.763 | 8.266 |
| 15000 | 24231 | 1.19 | 7.847 | 8.243 |
| 20000 | 24677 | 1.63 | 7.943 | 8.222 |
| 30000 | 25184 | 2.31 | 8.056 | 8.206 |
| open | 26433 | 4.86 | 8.346 | 8.201 |
