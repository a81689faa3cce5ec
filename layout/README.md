# Core layout

The Brokaw core bgr_core is drawn by `layout/bgr_core.py`, a klayout.db script that places the kit's npn13G2, rppd and ptap1 PCells and wires them with straight buses on a fixed grid. It imports `scripts/gen_bgr_core.py` for the device counts and unit sizes, so the drawing follows the netlist. It writes build/gds/bgr_core.gds, which is never committed, and renders doc/bgr_core_layout.png.

    python3 layout/bgr_core.py              # GDS and picture (make layout-picture)
    python3 layout/bgr_core.py --no-image   # GDS only (make layout)

## Floor plan

The matched resistor string runs along the bottom of the block. Above it the divider string sits on the left and the npn13G2 array on the right. Metal5 trunks, one a net, carry the nets between the three parts: VSS, VCORE and VTAP at the left edge, and VBG, E3, e, e2, C1, C2 and C3 between the divider and the array, so that the array's buses stay short. Every port is labelled on its trunk's Metal5 at the top edge.

| Port | Layer | Connects |
|---|---|---|
| VCORE | Metal5 | RB1 and RT1 |
| VBG | Metal5 | every base, RB1 and RB2 |
| VTAP | Metal5 | RT1 and RT2 |
| C1, C2, C3 | Metal5 | collectors of Q1, Q2 and Q3 |
| E3 | Metal5 | emitters of Q3, RC |
| VSS | Metal5 and the tie rings on Metal1 | substrate ties, R2, RB2, RT2, dummies |

## Transistor array

The array has 16 active rows on a grid of 7.1 um slots and 10 um rows. Each row holds four Q2 units (Nx = 8, three slots each), four Q1 units and four Q3 units (Nx = 1, one slot each), and is mirrored about the array's vertical centre line. Four row patterns, given as the left half from the outer slot inwards, alternate Q1 and Q3 and move Q2 between rows:

| Pattern | Left half |
|---|---|
| a | Q1 Q2 Q3 Q2 Q1 Q3 |
| b | Q3 Q2 Q1 Q2 Q3 Q1 |
| c | Q2 Q1 Q3 Q2 Q3 Q1 |
| d | Q2 Q3 Q1 Q2 Q1 Q3 |

The rows run a c b d d b c a twice from the bottom, which is mirrored about the horizontal centre line as well. Q1, Q2 and Q3 therefore share one centroid, the centre of the array, and Q3 sits on it like the other two. Q2's ratio to Q1 rests on the model's scaling with Nx, because the simulator takes the 1:8 ratio as a multi-emitter device.

A ring of dummies surrounds the active rows. Each row ends in an Nx = 1 dummy on both sides, and a dummy row at the top and the bottom repeats the pattern of the row next to it, so both widths have dummies at the edges. A dummy is the kit's npn13G2 geometry without its emitter window, with its collector, base and emitter contacts tied to the substrate ties. It is therefore no transistor, and neither LVS nor the extracted netlist sees it. An npn13G2 instance with all four terminals on VSS sits at exactly zero bias, where the kit's model gives NaN in its self-heating network (a singular matrix with selft=0), and one such instance in the extracted core was enough to stop the operating point of the whole reference at tt.

Every row boundary carries a ptap1 strip across the array, and ptap1 segments close the ring at both sides. The left side of the ring runs down to a tie strip of the matched string, which reaches the VSS trunk.

Each row has seven Metal4 buses at a pitch of 1.2 um (VBG, e, C1, C3, E3, e2, C2 from the bottom). The collector and base of a device are brought out by short Metal1 straps and a via stack, its emitter directly from the PCell's Metal2, and each rises by its own Metal3 stub to the bus of its net. The buses end on their trunks.

## Resistor strings

Both strings are rows of identical rppd units (w 2 um) at a pitch of 3 um, with two dummy units at each end whose terminals are both on VSS. Consecutive units of a group are joined alternately at the top and the bottom, on one Metal2 track a group and side, and the free ends of each group go to the tracks of their nets.

The matched string holds R1 (22 units), R2 (76) and RC (39) of l = 2.14 um. RC has the one odd count, so an RC unit takes the centre, and the rest is an interdigitated order that is mirror-symmetric about it. All three groups share the string's centre.

The divider string holds RB1 (3), RB2 (21), RT1 (5) and RT2 (45) of l = 193.2 um. All four counts are odd, so one unit of each takes the middle four places and the rest is mirrored about them. The centroids then lie within 0.5 um of the string's centre (RB1 -0.5 um, RB2 -0.21 um, RT1 +0.3 um, RT2 +0.1 um).

## Checks

`signoff run signoff/bgr_core.toml` runs DRC, LVS and extraction on the drawn core, then the tc bench on the extracted core at every corner, and plants the layout fault in tests/faults/, which LVS catches. The extraction carries no `selft=0`, and at fast_hot the extracted core's operating point stops with self-heating on, so that run gives no figure and the item is listed in signoff/pending. `make extracted-tc` runs the same curve on the extracted core with `selft=0` put back as the stand-in (runs/extracted_tc.md). The kit's rules LU.b and the spacing beside wide metal are also measured by the project's own script:

    python3 -m caduceusref.kitrules build/gds/bgr_core.gds

The script takes N+ areas as the kit's DRC deck derives them and adds the TRANS area of every npn13G2, because the device is drawn wholly under pSD and its collector would otherwise not count. A substrate tie is contacted P+ Activ outside a well that does not touch a TRANS area.
