# Wiring of the drawn core

Made by `make wiring` (python3 -m caduceusref.wiring) from the extraction with resistance (build/extracted_rc/bgr_core.spice), the schematic (circuits/bgr_core.spice) and the extraction with capacitance (build/extracted_c/bgr_core.spice), which this file names.

## Matched string

R1, R2 and RC are the resistances that the core's loop sees between the emitters of Q1, Q2 and Q3 and VSS, each
emitter group fed equally and read as the mean over its units, on the schematic (ideal wiring) and on the extraction
with its wiring resistance. Series is the difference, most of it the same few ohms on every unit. The ratios R2/R1
and R2/RC set the PTAT gain and the curvature correction, and the wiring may move neither by 0.05 % or more.
The extraction joins the 64 emitters of a group at one point, the label of its net: e, e2 and E3 are labelled at
the feet of their trunks, so the figures hold the jogs, lines, via arrays and contacts from there to the string,
and not the array's buses and trunks above, which are drawn alike for Q1 and Q2.

| Resistor | Schematic (ohm) | Extracted (ohm) | Series (ohm) | Series (%) |
|---|---|---|---|---|
| R1 | 6837.25 | 6897.30 | 60.048 | 0.8782 |
| R2 | 23619.58 | 23833.26 | 213.680 | 0.9047 |
| RC | 11188.22 | 11289.68 | 101.459 | 0.9068 |

| Ratio | Schematic | Extracted | Error (%) | Limit (%) | Status |
|---|---|---|---|---|---|
| R2/R1 | 3.454545 | 3.455450 | +0.0262 | 0.05 | met |
| R2/RC | 2.111111 | 2.111066 | -0.0021 | 0.05 | met |

## Coupling of the sensitive nets

Capacitance between nets in fF, from the extraction with capacitance. C1 and C2 are the amplifier's inputs.

| Net | C1 | C2 | C3 | VBG | e | e2 | E3 | VCORE | VTAP | VSS |
|---|---|---|---|---|---|---|---|---|---|---|
| C1 |  | 1.6 | 6.0 | 8.5 | 220.7 | 7.5 | 6.7 | 1.1 | 0.0 | 205.6 |
| C2 | 1.6 |  | 6.4 | 11.6 | 2.0 | 264.9 | 2.2 | 1.0 | 0.0 | 234.9 |
| VBG | 8.5 | 11.6 | 164.1 |  | 56.9 | 111.8 | 228.1 | 10.9 | 8.5 | 141.7 |
