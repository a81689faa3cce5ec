# Device voltages at 3.6 V

The largest terminal voltage of every sg13_hv MOS and npn13G2 of the whole circuit, taken over a start-up from a 10 us supply ramp to 3.6 V and the settled state up to 450 us, with 100 pF on VREF and no load. RANGE follows the supply ramp through 1 kohm. Each run is held only once VREF has settled within 0.1 % from 400 us on. Magnitudes are given, so a reversed junction counts too. Made by `make stress` (scripts/stress.py) on the schematic, 12 runs in 16 minutes, 2 at a time.

The ratings are those of the SG13G2 Process Specification (rev. 1.2). Sections 2.4 (HV-NMOS) and 2.5 (HV-PMOS) give a VGS of at most 3.3 V and a drain breakdown of at least 5.3 V, and section 3.1 (npn13g2) a BVCEO of at least 1.4 V and a BVCBO of at least 3.8 V. The gate-to-bulk voltage is held to the VGS maximum, because it stresses the same oxide. The specification's own limit on the npn13G2 VCE (1.2 V) is judged by the vce row of the sign-off run.

## Worst device of each quantity

| Quantity | Rating (V) | Largest (V) | Device | Process corner | Temperature (C) | RANGE | Time (us) | Status |
|---|---|---|---|---|---|---|---|---|
| VGS | 3.3 | 3.601 | xdut.xbuffer.xmn_inv_a | tt | 85 | 0 | 10.7 | over the rating |
| VDS | 5.3 | 3.600 | xdut.xbuffer.xmp_schmitt_fb | fast_hot | 85 | 0 | 10.7 | within |
| VGB | 3.3 | 3.601 | xdut.xbuffer.xmn_schmitt_fb | tt | 85 | 0 | 10.7 | over the rating |
| VCE | 1.4 | 0.951 | xdut.xcore.xq3_1 | slow_cold | -20 | 1 | 8.4 | within |
| VCB | 3.8 | 2.157 | xdut.xcore.xqd_1 | slow_cold | -20 | 0 | 8.8 | within |

## Largest figures of each run

| Process corner | Temperature (C) | RANGE | VGS (V) | VDS (V) | VGB (V) | VCE (V) | VCB (V) |
|---|---|---|---|---|---|---|---|
| fast_hot | -20 | 0 | 3.601 | 3.600 | 3.601 | 0.899 | 2.049 |
| fast_hot | 85 | 0 | 3.601 | 3.600 | 3.601 | 0.741 | 1.933 |
| fast_hot | -20 | 1 | 3.600 | 3.600 | 3.600 | 0.899 | 2.046 |
| fast_hot | 85 | 1 | 3.600 | 3.600 | 3.600 | 0.741 | 1.930 |
| slow_cold | -20 | 0 | 3.601 | 3.600 | 3.601 | 0.950 | 2.157 |
| slow_cold | 85 | 0 | 3.601 | 3.600 | 3.601 | 0.797 | 2.102 |
| slow_cold | -20 | 1 | 3.600 | 3.600 | 3.600 | 0.951 | 2.153 |
| slow_cold | 85 | 1 | 3.600 | 3.600 | 3.600 | 0.798 | 2.098 |
| tt | -20 | 0 | 3.601 | 3.600 | 3.601 | 0.925 | 2.103 |
| tt | 85 | 0 | 3.601 | 3.600 | 3.601 | 0.769 | 2.020 |
| tt | -20 | 1 | 3.600 | 3.600 | 3.600 | 0.925 | 2.099 |
| tt | 85 | 1 | 3.600 | 3.600 | 3.600 | 0.769 | 2.016 |

## Devices over a rating

| Device | Quantity | Largest (V) | Rating (V) | Process corner | Temperature (C) | RANGE | Time (us) |
|---|---|---|---|---|---|---|---|
| xdut.xbuffer.xmn_inv_a | VGS | 3.601 | 3.3 | tt | 85 | 0 | 10.7 |
| xdut.xbuffer.xmp_schmitt_b | VGS | 3.600 | 3.3 | fast_hot | 85 | 0 | 10.7 |
| xdut.xbuffer.xmn_schmitt_b | VGS | 3.600 | 3.3 | fast_hot | -20 | 1 | 20.7 |
| xdut.xbuffer.xmn_schmitt_a | VGS | 3.600 | 3.3 | fast_hot | -20 | 1 | 10.2 |
| xdut.xstart.xmp_inv_b | VGS | 3.600 | 3.3 | slow_cold | -20 | 0 | 16.6 |
| xdut.xbuffer.xmp_schmitt_a | VGS | 3.600 | 3.3 | slow_cold | -20 | 0 | 16.6 |
| xdut.xbuffer.xmp_inv_b | VGS | 3.600 | 3.3 | slow_cold | -20 | 0 | 16.2 |
| xdut.xbuffer.xmp_inv_a | VGS | 3.600 | 3.3 | slow_cold | -20 | 1 | 20.5 |
| xdut.xbuffer.xmn_inv_b | VGS | 3.600 | 3.3 | slow_cold | -20 | 1 | 16.2 |
| xdut.xstart.xmn_inv_a | VGS | 3.593 | 3.3 | slow_cold | -20 | 0 | 10.1 |
| xdut.xbuffer.xmn_schmitt_fb | VGB | 3.601 | 3.3 | tt | 85 | 0 | 10.7 |
| xdut.xbuffer.xmn_inv_a | VGB | 3.601 | 3.3 | tt | 85 | 0 | 10.7 |
| xdut.xbuffer.xmn_schmitt_b | VGB | 3.600 | 3.3 | fast_hot | -20 | 1 | 10.2 |
| xdut.xbuffer.xmn_schmitt_a | VGB | 3.600 | 3.3 | fast_hot | -20 | 1 | 10.2 |
| xdut.xstart.xmp_inv_b | VGB | 3.600 | 3.3 | slow_cold | -20 | 0 | 16.6 |
| xdut.xbuffer.xmp_schmitt_a | VGB | 3.600 | 3.3 | slow_cold | -20 | 0 | 16.6 |
| xdut.xbuffer.xmp_schmitt_b | VGB | 3.600 | 3.3 | slow_cold | -20 | 0 | 16.6 |
| xdut.xbuffer.xmp_inv_b | VGB | 3.600 | 3.3 | slow_cold | -20 | 0 | 16.2 |
| xdut.xbuffer.xmn_sel_sense | VGB | 3.600 | 3.3 | slow_cold | -20 | 0 | 16.6 |
| xdut.xbuffer.xmp_sel_sense | VGB | 3.600 | 3.3 | slow_cold | -20 | 0 | 16.2 |
| xdut.xbuffer.xmp_schmitt_fb | VGB | 3.600 | 3.3 | slow_cold | -20 | 1 | 20.5 |
| xdut.xbuffer.xmp_inv_a | VGB | 3.600 | 3.3 | slow_cold | -20 | 1 | 20.5 |
| xdut.xbuffer.xmn_inv_b | VGB | 3.600 | 3.3 | slow_cold | -20 | 1 | 16.2 |
| xdut.xbuffer.xmn_sel_mid | VGB | 3.600 | 3.3 | slow_cold | -20 | 1 | 16.2 |
| xdut.xbuffer.xmp_sel_mid | VGB | 3.600 | 3.3 | slow_cold | -20 | 1 | 20.5 |
| xdut.xstart.xmn_inv_a | VGB | 3.593 | 3.3 | slow_cold | -20 | 0 | 10.1 |
