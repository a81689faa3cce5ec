# Wiring of the drawn core

Made by `make wiring` (python3 -m caduceusref.wiring) from the extraction with resistance (build/extracted_rc/bgr_core.spice), the schematic (circuits/bgr_core.spice) and the extraction with capacitance (build/extracted_c/bgr_core.spice), which this file names.

## Matched string

R1, R2 and RC are the resistances that the core's loop sees between the emitters of Q1, Q2 and Q3 and VSS, each
emitter group fed equally and read as the mean over its units, on the schematic (ideal wiring) and on the extraction
with its wiring resistance. R2E is the rise of Q1's emitters per ampere of slope trim into the E port. Series is
the difference, most of it the same few ohms on every unit. The ratios R2/R1, R2/RC and R2E/R1 set the PTAT gain,
the curvature correction and the slope trim's step, and the wiring may move none by 0.05 % or more.
The extraction joins the 64 emitters of a group at one point, the first label of its net: e, e2 and E3 are labelled
at the feet of their trunks, so the figures hold the jogs, lines, via arrays and contacts from there to the string,
and not the array's buses and trunks above, which are drawn alike for Q1 and Q2. The E port's label on the string
is not the first of its net, so the extraction feeds the trim at Q1's point.

| Resistor | Schematic (ohm) | Extracted (ohm) | Series (ohm) | Series (%) |
|---|---|---|---|---|
| R1 | 6837.25 | 6898.54 | 61.297 | 0.8965 |
| R2 | 21754.88 | 21950.76 | 195.885 | 0.9004 |
| RC | 9945.09 | 10037.52 | 92.428 | 0.9294 |
| R2E | 21754.88 | 21951.21 | 196.331 | 0.9025 |

| Ratio | Schematic | Extracted | Error (%) | Limit (%) | Status |
|---|---|---|---|---|---|
| R2/R1 | 3.181818 | 3.181941 | +0.0039 | 0.05 | met |
| R2/RC | 2.187500 | 2.186872 | -0.0287 | 0.05 | met |
| R2E/R1 | 3.181818 | 3.182006 | +0.0059 | 0.05 | met |

## Coupling of the sensitive nets

Capacitance between nets in fF, from the extraction with capacitance. C1 and C2 are the amplifier's inputs.

| Net | C1 | C2 | C3 | VBG | E | e2 | E3 | VCORE | VTAP_HI | VTAP_LO | VSS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| C1 |  | 1.6 | 6.0 | 8.5 | 220.7 | 7.5 | 6.7 | 1.1 | 0.0 | 0.0 | 205.6 |
| C2 | 1.6 |  | 6.4 | 11.6 | 2.0 | 264.9 | 2.2 | 1.0 | 0.0 | 0.0 | 234.9 |
| VBG | 8.5 | 11.6 | 164.1 |  | 56.9 | 111.8 | 228.1 | 11.0 | 8.6 | 0.2 | 141.8 |
