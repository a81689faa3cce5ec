# Sign-off run of bgr_core

From `signoff run signoff/bgr_core.toml -j 2` on the circuits and layout of the commit that added this file, 1.8 minutes: SIGNOFF PASS. DRC 0 errors, LVS match, area 105,310 um2, and the planted layout fault (tests/faults/dummy_collectors_on_vss.patch) caught by LVS. The tc row simulates the drawn core extracted with resistance and capacitance, the netlist that `make extracted` writes from `signoff extract` with selft=0 put back on every npn13G2, which pex checked against the schematic. Against the core extracted with capacitance only in runs/signoff_run.md (2.239, 32.541 and 23.697 ppm/C, whose dc is the schematic's), the wiring resistance moves tc by +0.37, -0.36 and +0.39 ppm/C at tt, slow_cold and fast_hot. runs/core_wiring.md gives the resistance that the wiring adds to R1, R2 and RC.

Written by scripts/signoff_record.py from build/signoff/bgr_core/spec/table.md and values.csv.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| box-method temperature coefficient, -20 to 85 C, with the core drawn and extracted | at most 40 | 32.186 | ppm/C | slow_cold range=0 | 2.6074 | 32.186 | met |

## Every value

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| tc | tt range=0 | 2.60743 | ppm/C | layout |
| tc | slow_cold range=0 | 32.1861 | ppm/C | layout |
| tc | fast_hot range=0 | 24.0913 | ppm/C | layout |
