# Core layout

The Brokaw core bgr_core is drawn by `layout/bgr_core.py`, a klayout.db script that places the kit's npn13G2, rppd and ptap1 PCells and wires them on a fixed grid. It imports `scripts/gen_bgr_core.py` for the device counts and unit sizes, so the drawing follows the netlist, and it stops if the two disagree. It writes build/gds/bgr_core.gds, which is never committed, and renders doc/bgr_core_layout.png.

    python3 layout/bgr_core.py              # GDS and picture (make layout-picture)
    python3 layout/bgr_core.py --no-image   # GDS only (make layout)

## Floor plan

The divider string sits on the left and the npn13G2 array on the right. Between them a channel of Metal5 trunks, one a net, carries the nets from the divider and the array's rows. The matched R1, R2 and RC string runs under the channel, centred on it, so that the trunks of e and e2 come straight down to it. No trunk crosses a matched unit.

| Port | Layer | Where it is labelled |
|---|---|---|
| VCORE, VBG, VTAP_HI, VTAP_LO, C1, C2, C3 | Metal5 | top of the net's trunk |
| E3 | Metal4 | foot of its trunk, at the jog to the string |
| E | Metal2 | the e line where it meets the string, over node e's plate |
| VSS | Metal2 | R2's return at the right end of the matched string |

VSS is labelled where R2 returns, so the port of the core is the point at which its precision current leaves it, and the level above must join its ground there. From that point a Metal2 strap and riser pass the string's right end and reach the Metal5 ring over the array's ties, and the ring meets the VSS trunk through the VSS shields of every row boundary. The divider's ends, its ties and the string's ties reach the same trunk.

E is node e, where the slope trim's current enters. It is labelled where the e line meets the string, so the trim current reaches R2 where the currents of Q1, R1 and RC do. The label of e at the foot of its trunk stays the first label of the net in the written file, because the extraction joins Q1's emitters at that label and Q1's path must hold the same jog and line as Q2's. The extraction therefore feeds the trim current at that point too, a line's length above the E label. `layout/bgr_core.py` reads the written file back and stops if the order has changed.

## Transistor array

The array has 16 active rows on a grid of 7.1 um slots and 10 um rows. Each row holds four Q2 units (Nx = 8, three slots each), four Q1 units and four Q3 units (Nx = 1, one slot each), and is mirrored about the array's vertical centre line. Four row patterns, given as the left half from the outer slot inwards, alternate Q1 and Q3 and move Q2 between rows:

| Pattern | Left half |
|---|---|
| a | Q1 Q2 Q3 Q2 Q1 Q3 |
| b | Q3 Q2 Q1 Q2 Q3 Q1 |
| c | Q2 Q1 Q3 Q2 Q3 Q1 |
| d | Q2 Q3 Q1 Q2 Q1 Q3 |

The rows run a c b d d b c a twice from the bottom, which is mirrored about the horizontal centre line as well. Q1, Q2 and Q3 therefore share one centroid, the centre of the array. Q2's ratio to Q1 rests on the model's scaling with Nx, because the simulator takes the 1:8 ratio as a multi-emitter device.

A ring of dummies surrounds the active rows. Each row ends in an Nx = 1 dummy on both sides, and a dummy row at the top and the bottom repeats the pattern of the row next to it, so both widths have dummies at the edges. Every dummy is the kit's full npn13G2, emitter window included, with an active unit's straps, pads and stubs. Its collector is on VCORE and its base and emitter on VSS, as the schematic has it, because an npn13G2 with every terminal on VSS gives the model no operating point. The end dummies' stubs are columns of Metal3 over the whole array, tied to the dummy rows' buses.

Each row has seven Metal4 buses at a pitch of 1.2 um, from the bottom C1, e, E3, VBG, C3, e2 and C2, so that C1 and C2, and e and e2, sit in mirrored places. The emitter buses are 0.6 um wide and the others 0.3 um. A 0.5 um VSS shield runs on every row boundary, so no bus faces the next row's. In the dummy rows the buses at the collector places carry VCORE and the rest VSS. A device's collector and base are brought out by short Metal1 straps and a via stack, its emitter directly from the PCell's Metal2, and each rises by its own Metal3 stub to the bus of its net.

Every row boundary carries a ptap1 strip across the array, and ptap1 segments close the ring at both sides. A Metal5 ring runs over the tie ring and reaches down to it, and to the shields, at every row boundary.

## Matched string

R1 (11 units), R2 (35) and RC (16) are one row of identical rppd units (w 2 um, l 4.54 um, 622 ohm) at a pitch of 3 um, in mirrored blocks: half of R2, half of RC, all of R1, half of RC, half of R2. R1 must be odd and takes the centre whole. An even group is halved equally. An odd group gives its extra unit to the half for which the link between the halves runs below the string, so R2 is drawn as 17 units on the left and 18 on the right, and a group's centroid lies within half a pitch of the string's centre. Two dummy units at each end have both heads on the tie strips above and below the string.

Neighbouring units of a block are joined by the same short Metal1 strap across the head of both units, alternately at the top and the bottom, so the wiring of a block is the same few ohms on every unit and scales with the unit count. Only a group's ends and the links between the halves of RC and of R2 are drawn apart from that, on via arrays and metal 3 um wide. Each unit turns the chain to the other side, so the counts decide on which side each end and each link lies. RC enters its right half at the top from E3 and R2 its left half at the top from e:

| Net | Where it meets the string |
|---|---|
| e | a Metal1 plate over R1's left end, and RC's inner end when RC is even, where Q1's line lands; an odd RC ends at the bottom on a pad widened to the e line |
| e2 | R1's right end, by its own line in the widened gap beside R1 |
| E3 | RC's outer right end, at the top |
| R2's start | off the e line on Metal3 and Metal4, above the string, to the inner end of R2's left half |
| VSS | R2's outer right end, at the top for an even R2 and at the bottom for an odd one |

The gaps on both sides of R1 are 3 um wide and carry the 2 um lines of e and e2, mirrored so that both sides of R1 look alike. A link between halves runs below the string on Metal2, Metal3 and Metal4 where it can. Where the counts put it above, it runs on Metal4 and Metal5 over the lines and the Metal2 and Metal3 columns of the other nets, below R2's start. With RC at 16 units its halves of 8 put its link above the string, and R2's link runs below.

`make wiring` reads the extraction with resistance and writes runs/core_wiring.md: the resistance that the wiring adds to R1, R2 and RC, and to R2 as the slope trim's current sees it from E, the error that it makes in R2/R1, R2/RC and R2E/R1, which must stay under 0.05 %, and the capacitance between the core's sensitive nets. The extraction joins the 64 emitters of a group at one point, the net's first label. e and e2 are labelled at the feet of their trunks and E3 at the foot of its own, so the record and the tc row see the jogs, lines, via arrays and contacts from there to the string. The buses and trunks above are drawn alike for Q1 and Q2 and are not in that model.

## Divider string

The divider string holds RT2 (49), RT1 (5), RB1 (3) and RB2 (21) of l = 193.2 um at a pitch of 3 um, in that order from the left, with two dummy units at each end. Consecutive units are joined alternately at the top and the bottom by the same Metal1 strap, and VCORE and VBG are taken from the straps where one group meets the next. RT2 and RT1 are not joined, because the level trim's fine string is placed between them: VTAP_LO is taken from the top head of RT2's last unit and VTAP_HI from the top head of RT1's first, each on its own Metal2 track to its own Metal5 trunk. Ptap1 strips tie the string along all four sides.

## Checks

`signoff run signoff/bgr_core.toml` runs DRC, LVS and the extraction with resistance and capacitance on the drawn core, then the tc bench on that extraction at every corner, and plants tests/faults/dummy_collectors_on_vss.patch, which LVS catches. The extraction that the tc row simulates is written by `make extracted` (python3 -m caduceusref.extraction), which runs `signoff extract` and puts `selft=0` back on every npn13G2, because the extraction drops instance parameters. signoff/caduceusref.toml takes the same layout extracted with capacitance only. The kit's rules LU.b and the spacing beside wide metal are also measured by the project's own script:

    python3 -m caduceusref.kitrules build/gds/bgr_core.gds

The script takes N+ areas as the kit's DRC deck derives them and adds the TRANS area of every npn13G2, because the device is drawn wholly under pSD and its collector would otherwise not count. A substrate tie is contacted P+ Activ outside a well that does not touch a TRANS area.
