# Temperature coefficient at the passives crossings

Made by `make tc-crossings` (scripts/rc_sweep.py) on the schematic of the whole circuit, 1.024 V range, no load, outside CI. Resistors and capacitors sit at one extreme and the bipolars at the other. Each attempt is another centring of the core's R2 and RC. Cells give the box-method figure in ppm/C and, in brackets, the end-point slope.

| Attempt | R1, R2, RC units | unit (ohm) | tt | slow_cold | fast_hot | tt, res bcs, hbt wcs | tt, res wcs, hbt bcs | ss 2.7 V, res bcs, hbt wcs | ss 2.7 V, res wcs, hbt bcs | worst crossing |
|---|---|---|---|---|---|---|---|---|---|---|
| 1: centred on the locked corners, 622 ohm unit (netlist) | 11, 38, 18 | 622 | 2.2 (-2.2) | 32.5 (+32.5) | 23.7 (-23.7) | 48.0 (+48.0) | 40.1 (-40.1) | 48.1 (+48.1) | 40.1 (-40.1) | 48.1 |
| 2: RC one unit up, tilt moved toward the crossings | 11, 38, 19 | 622 | 8.4 (-8.4) | 26.5 (+26.5) | 29.9 (-29.9) | 42.0 (+42.0) | 46.4 (-46.4) | 42.1 (+42.1) | 46.3 (-46.3) | 46.4 |
| 3: 311 ohm unit, RC set to balance the crossings | 22, 76, 39 | 311 | 7.4 (-7.4) | 28.2 (+28.2) | 29.7 (-29.7) | 42.3 (+42.3) | 44.9 (-44.9) | 42.4 (+42.4) | 44.8 (-44.8) | 44.9 |
