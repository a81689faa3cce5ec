# Device voltages at 3.6 V

The largest terminal voltage of every sg13_hv MOS and npn13G2 of the whole circuit, taken over a start-up from a 10 us supply ramp to 3.6 V and the settled state up to 450 us, with 100 pF on VREF and no load. RANGE follows the supply ramp through 1 kohm. Each run is held only once VREF has settled within 0.1 % from 400 us on. Magnitudes are given, so a reversed junction counts too. Made by `make stress` (scripts/stress.py) on the schematic, 12 runs in 9 minutes, 3 at a time.

The ratings are those of the SG13G2 Process Specification (rev. 1.2). Sections 2.4 (HV-NMOS) and 2.5 (HV-PMOS) give a VGS of at most 3.3 V and a drain breakdown of at least 5.3 V, and section 3.1 (npn13g2) a BVCEO of at least 1.4 V and a BVCBO of at least 3.8 V. The gate-to-bulk voltage is held to the VGS maximum, because it stresses the same oxide. The specification's own limit on the npn13G2 VCE (1.2 V) is judged by the vce row of the sign-off run.

## Worst device of each quantity

| Quantity | Rating (V) | Largest (V) | Device | Process corner | Temperature (C) | RANGE | Time (us) | Status |
|---|---|---|---|---|---|---|---|---|
| VGS | 3.3 | 3.626 | xdut.xstart.xmn_inv_a | fast_hot | 85 | 0 | 15.0 | over the rating |
| VDS | 5.3 | 3.677 | xdut.xamp.xmn_follow | slow_cold | -20 | 1 | 26.6 | within |
| VGB | 3.3 | 3.626 | xdut.xstart.xmn_inv_a | fast_hot | 85 | 0 | 15.0 | over the rating |
| VCE | 1.4 | 1.215 | xdut.xcore.xq3_1 | slow_cold | -20 | 1 | 12.1 | within |
| VCB | 3.8 | 0.774 | xdut.xcore.xq1_1 | fast_hot | -20 | 0 | 7.7 | within |

## Largest figures of each run

| Process corner | Temperature (C) | RANGE | VGS (V) | VDS (V) | VGB (V) | VCE (V) | VCB (V) |
|---|---|---|---|---|---|---|---|
| fast_hot | -20 | 0 | 3.626 | 3.642 | 3.626 | 1.190 | 0.774 |
| fast_hot | 85 | 0 | 3.626 | 3.626 | 3.626 | 0.960 | 0.566 |
| fast_hot | -20 | 1 | 3.626 | 3.642 | 3.626 | 1.189 | 0.772 |
| fast_hot | 85 | 1 | 3.626 | 3.626 | 3.626 | 0.961 | 0.562 |
| slow_cold | -20 | 0 | 3.622 | 3.676 | 3.622 | 1.213 | 0.763 |
| slow_cold | 85 | 0 | 3.622 | 3.658 | 3.622 | 1.005 | 0.540 |
| slow_cold | -20 | 1 | 3.622 | 3.677 | 3.622 | 1.215 | 0.760 |
| slow_cold | 85 | 1 | 3.622 | 3.659 | 3.622 | 1.005 | 0.539 |
| tt | -20 | 0 | 3.624 | 3.661 | 3.624 | 1.204 | 0.771 |
| tt | 85 | 0 | 3.624 | 3.636 | 3.624 | 0.982 | 0.552 |
| tt | -20 | 1 | 3.624 | 3.662 | 3.624 | 1.205 | 0.768 |
| tt | 85 | 1 | 3.624 | 3.636 | 3.624 | 0.983 | 0.548 |

## Devices over a rating

| Device | Quantity | Largest (V) | Rating (V) | Process corner | Temperature (C) | RANGE | Time (us) |
|---|---|---|---|---|---|---|---|
| xdut.xstart.xmn_inv_a | VGS | 3.626 | 3.3 | fast_hot | 85 | 0 | 15.0 |
| xdut.xbuffer.xmn_inv_a | VGS | 3.600 | 3.3 | fast_hot | -20 | 1 | 11.3 |
| xdut.xstart.xmp_inv_b | VGS | 3.600 | 3.3 | slow_cold | 85 | 0 | 10.2 |
| xdut.xbuffer.xmp_inv_a | VGS | 3.600 | 3.3 | slow_cold | -20 | 0 | 10.0 |
| xdut.xbuffer.xmn_inv_b | VGS | 3.600 | 3.3 | slow_cold | -20 | 0 | 10.0 |
| xdut.xbuffer.xmp_inv_b | VGS | 3.600 | 3.3 | slow_cold | -20 | 1 | 33.8 |
| xdut.xstart.xmn_inv_a | VGB | 3.626 | 3.3 | fast_hot | 85 | 0 | 15.0 |
| xdut.xbuffer.xmn_inv_a | VGB | 3.600 | 3.3 | fast_hot | -20 | 1 | 11.3 |
| xdut.xstart.xmp_inv_b | VGB | 3.600 | 3.3 | slow_cold | 85 | 0 | 10.2 |
| xdut.xbuffer.xmp_sel_sense | VGB | 3.600 | 3.3 | slow_cold | -20 | 0 | 10.0 |
| xdut.xbuffer.xmn_sel_mid | VGB | 3.600 | 3.3 | slow_cold | -20 | 1 | 10.0 |
| xdut.xbuffer.xmp_inv_a | VGB | 3.600 | 3.3 | slow_cold | -20 | 0 | 10.0 |
| xdut.xbuffer.xmn_inv_b | VGB | 3.600 | 3.3 | slow_cold | -20 | 0 | 10.0 |
| xdut.xbuffer.xmn_sel_sense | VGB | 3.600 | 3.3 | slow_cold | -20 | 0 | 10.0 |
| xdut.xbuffer.xmp_inv_b | VGB | 3.600 | 3.3 | slow_cold | -20 | 1 | 33.8 |
| xdut.xbuffer.xmp_sel_mid | VGB | 3.600 | 3.3 | slow_cold | -20 | 1 | 33.8 |
| xdut.xamp.xmn_in_d2 | VGB | 3.546 | 3.3 | slow_cold | -20 | 0 | 24.5 |
| xdut.xloads.xmn_clamp_1 | VGB | 3.531 | 3.3 | slow_cold | -20 | 0 | 12.7 |
| xdut.xloads.xmn_clamp_2 | VGB | 3.531 | 3.3 | slow_cold | -20 | 0 | 12.7 |
| xdut.xloads.xmn_clamp_3 | VGB | 3.531 | 3.3 | slow_cold | -20 | 0 | 12.7 |
| xdut.xloads.xmn_replica | VGB | 3.531 | 3.3 | slow_cold | -20 | 0 | 12.7 |
