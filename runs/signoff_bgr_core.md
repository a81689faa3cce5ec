# Sign-off run of bgr_core

From the clean-clone run of .ci/run (empty HOME) on commit d51a0e3: SIGNOFF PASS, with DRC clean, LVS matched, extraction with resistance and the planted layout fault caught by LVS.

Written by scripts/signoff_record.py from build/signoff/bgr_core/spec/table.md and values.csv.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| box-method temperature coefficient, -20 to 85 C, with the core drawn and extracted | at most 40 | 28.716 | ppm/C | fast_hot range=0 | 7.4866 | 28.716 | met |

## Every value

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| tc | tt range=0 | 7.48659 | ppm/C | layout |
| tc | slow_cold range=0 | 27.0331 | ppm/C | layout |
| tc | fast_hot range=0 | 28.7163 | ppm/C | layout |
