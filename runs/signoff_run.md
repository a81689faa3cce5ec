# Sign-off run of the first cut

Copied from build/signoff/caduceusref/spec/table.md after `signoff run signoff/caduceusref.toml` on the commit that added this file (SIGNOFF OPEN: every row met on the schematic except the model row, which is not built). Schematic of all six leaves, transistors throughout; no layout is drawn yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF error, both ranges, no load and 0.5 mA either way, typical | at least -0.5, at most 0.5 | -0.32903 | % | tt iload=0.5m range=0 | -0.32903 | -0.27989 | met on the schematic |
| VREF error, both ranges, no load and 0.5 mA either way | at least -2, at most 2 | -0.91607 | % | fast_hot iload=0.5m range=1 | -0.91607 | 0.275 | met on the schematic |
| box-method temperature coefficient, -20 to 85 C, extracted core | at most 40 | 34.398 | ppm/C | slow_cold range=0 | 0.95929 | 34.398 | met on the schematic |
| box-method temperature coefficient at typical | at most 15 | 0.95929 | ppm/C | tt range=0 | 0.95929 | 0.95929 | met on the schematic (stretch) |
| standard deviation of VREF at 27 C under mismatch | at most 6 | 4.4146 | mV | tt range=0, sigma of 40 samples | 4.4146 | 4.4146 | met on the schematic |
| output noise, 1 Hz to 1 kHz, from .noise | at most 20 | 10.305 | uVrms | fast_hot range=0 | 8.6609 | 10.305 | met on the schematic |
| output noise, 1 Hz to 1 kHz, 2.048 V range | at most 30 | 21.163 | uVrms | fast_hot range=1 | 17.908 | 21.163 | met on the schematic (stretch) |
| supply rejection at 1 kHz, both ranges | at least 45 | 47.253 | dB | slow_cold range=1 | 47.253 | 57.367 | met on the schematic |
| time for VREF to come within 0.1% of final after a 10 us supply ramp, both ranges | at most 200 | 98.413 | us | slow_cold range=1 | 15.008 | 98.413 | met on the schematic |
| start-up circuit current once the reference runs | at most 100 | 51.152 | nA | fast_hot range=0 | 22.944 | 51.152 | met on the schematic |
| buffer phase margin, 10 pF and 100 pF, no load and 0.5 mA either way, both ranges | at least 45 | 67.623 | deg | fast_hot cload=100p iload=0 range=0 | 67.623 | 89.401 | met on the schematic |
| phase margin of every loop in the reference core | at least 45 | 68.079 | deg | fast_hot | 68.079 | 75.326 | met on the schematic |
| supply current, both ranges, no load, typical | at most 130 | 115.45 | uA | tt range=1 | 113.53 | 115.45 | met on the schematic |
| largest npn13G2 collector-emitter voltage at 3.6 V, hot and cold | at most 1.2 | 0.83643 | V | slow_cold temp=-20 vdd=3.6 | 0.67253 | 0.83643 | met on the schematic |
| model VREF against the transistors, -20 to 85 C, extracted core | at most 1 |  | mV |  |  |  | not measured |
