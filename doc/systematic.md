# Systematic set-point

The set-point bench (benches/setpoint.sp) runs without mismatch at levels 0, 4 and 8 at each corner of signoff/ranked_vset.limits.toml. The DAC node is fed ten microamperes a unit from the bench into rdac. vset_offset_mv is VSET less the DAC node less 0.3 V averaged over the last 8 clock cycles of 48 (20 to 24 us), and vset_drift_mv is its change from the 8 cycles before. What is left without mismatch comes from the charges that the switches leave on SUM1, B1 and OUT1 and from the OTAs' finite gain, and the set-point budget holds it within 1 mV at every level and corner.

This file is written by scripts/systematic_table.py, which `make systematic` runs (signoff sim of sweeps/systematic.toml with --at level=0,4,8, runs in build/systematic/runs). Every figure is from the schematic with estimated wire loads.

## Result

15 of 15 runs gave figures. The largest error is 3.52 mV at level 0 at ff_hot, outside the 1 mV of the budget.

| corner | level 0 | level 4 | level 8 |
|---|---|---|---|
| tt | 0.189 (drift -0.76) | -0.33 (drift -0.43) | -0.588 (drift -0.11) |
| ss_cold | 1.21 (drift -0.4) (outside) | 0.684 (drift -0.13) | 0.122 (drift 0.23) |
| ss_hot | 0.228 (drift -0.82) | -1.07 (drift -0.41) (outside) | -2.35 (drift 0.0088) (outside) |
| ff_cold | 1.91 (drift -0.7) (outside) | 1.64 (drift -0.43) (outside) | 1.68 (drift -0.18) (outside) |
| ff_hot | 3.52 (drift -1.8) (outside) | 2.52 (drift -1.4) (outside) | 1.85 (drift -1.1) (outside) |

## OTA input errors

| corner | level | ota1_input_mv | ota2_input_mv |
|---|---|---|---|
| tt | 0 | 0.0833 | 0.143 |
| tt | 4 | 0.0794 | 0.0995 |
| tt | 8 | 0.0751 | 0.0558 |
| ss_cold | 0 | 0.0474 | 0.0966 |
| ss_cold | 4 | 0.045 | 0.0651 |
| ss_cold | 8 | 0.0416 | 0.0338 |
| ss_hot | 0 | 0.134 | 0.164 |
| ss_hot | 4 | 0.131 | 0.127 |
| ss_hot | 8 | 0.127 | 0.0932 |
| ff_cold | 0 | 0.0515 | 0.109 |
| ff_cold | 4 | 0.0513 | 0.08 |
| ff_cold | 8 | 0.0512 | 0.0505 |
| ff_hot | 0 | 0.198 | 0.238 |
| ff_hot | 4 | 0.19 | 0.183 |
| ff_hot | 8 | 0.181 | 0.132 |

## Failed runs

None.
