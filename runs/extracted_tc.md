# Temperature coefficient on the extracted core

Made by `make extracted-tc` (scripts/rc_sweep.py): the whole circuit with the core that `signoff extract signoff/bgr_core.toml bgr_core` writes from build/gds/bgr_core.gds, wiring capacitance included, and selft=0 put back on its 192 npn13G2 instances as the schematic has them. 1.024 V range, no load.

| Corner | tc (ppm/C) | end-point slope (ppm/C) | VREF at 27 C (V) | Limit | Status |
|---|---|---|---|---|---|
| tt | 7.40 | -7.40 | 1.0219 | 40 | met |
| slow_cold | 28.23 | +28.23 | 1.0299 | 40 | met |
| fast_hot | 29.69 | -29.69 | 1.0166 | 40 | met |
