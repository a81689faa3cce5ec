# Sign-off run of caduceusref

Copied from build/signoff/caduceusref/spec/table.md after `signoff run signoff/caduceusref.toml` on the circuits and layout of the commit that added this file (SIGNOFF OPEN: every row met on the schematic except the model row, which is not built). Schematic of all seven leaves, transistors throughout. bgr_core is drawn, but this configuration keeps its schematic while the extracted core cannot run at fast_hot (signoff/pending); the tc row on the extracted core is in runs/signoff_bgr_core.md. The run took 23 minutes on 8 cores shared with the crossing runs.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF error, both ranges, no load and 0.5 mA either way, typical | at least -0.5, at most 0.5 | -0.21803 | % | tt iload=0.5m range=0 | -0.21803 | -0.16902 | met on the schematic |
| VREF error, both ranges, no load and 0.5 mA either way | at least -2, at most 2 | -0.91486 | % | fast_hot iload=0.5m range=1 | -0.91486 | 0.47666 | met on the schematic |
| box-method temperature coefficient, -20 to 85 C, extracted core | at most 40 | 29.688 | ppm/C | fast_hot range=0 | 7.4033 | 29.688 | met on the schematic |
| box-method temperature coefficient at typical | at most 15 | 7.4033 | ppm/C | tt range=0 | 7.4033 | 7.4033 | met on the schematic (stretch) |
| standard deviation of VREF at 27 C under mismatch | at most 6 | 4.2849 | mV | tt range=0, sigma of 40 samples | 4.2849 | 4.2849 | met on the schematic |
| output noise, 1 Hz to 1 kHz, from .noise | at most 20 | 10.269 | uVrms | fast_hot range=0 | 8.62 | 10.269 | met on the schematic |
| output noise, 1 Hz to 1 kHz, 2.048 V range | at most 30 | 21.093 | uVrms | fast_hot range=1 | 17.83 | 21.093 | met on the schematic (stretch) |
| supply rejection at 1 kHz, both ranges | at least 45 | 53.499 | dB | slow_cold range=1 | 53.499 | 63.519 | met on the schematic |
| time for VREF to come within 0.1% of final after a 10 us supply ramp, both ranges | at most 200 | 37.608 | us | slow_cold range=1 | 14.468 | 37.608 | met on the schematic |
| start-up circuit current once the reference runs | at most 100 | 51.152 | nA | fast_hot range=0 | 22.944 | 51.152 | met on the schematic |
| buffer phase margin, 10 pF and 100 pF, no load and 0.5 mA either way, both ranges | at least 45 | 67.604 | deg | fast_hot cload=100p iload=0 range=0 | 67.604 | 89.481 | met on the schematic |
| phase margin of every loop in the reference core | at least 45 | 61.663 | deg | slow_cold | 61.663 | 72.371 | met on the schematic |
| supply current, both ranges, no load, typical | at most 130 | 114.25 | uA | tt range=1 | 112.34 | 114.25 | met on the schematic |
| largest npn13G2 collector-emitter voltage at 3.6 V, hot and cold | at most 1.2 | 0.83624 | V | slow_cold temp=-20 vdd=3.6 | 0.67174 | 0.83624 | met on the schematic |
| model VREF against the transistors, -20 to 85 C, extracted core | at most 1 |  | mV |  |  |  | not measured |
| time for VREF to come within 0.1% of final after a 10 us supply ramp, ss, 2.7 V, 85 C, wcs passives and bipolars, both ranges | at most 200 | 32.127 | us | slow_cold range=1 temp=85 | 18.564 | 32.127 | met on the schematic |
| phase margin of every loop in the reference core, ss, 2.7 V, 85 C, wcs passives and bipolars | at least 45 | 64.002 | deg | slow_cold temp=85 | 64.002 | 73.149 | met on the schematic |
