# Systematic set-point

The set-point bench (benches/setpoint.sp) runs without mismatch at levels 0, 4 and 8 at each corner of signoff/ranked_vset.limits.toml. The DAC node is fed ten microamperes a unit from the bench into rdac. vset_offset_mv is VSET less the DAC node less 0.3 V averaged over the last 8 clock cycles of 72 (32 to 36 us), and vset_drift_mv is its change from the 8 cycles before. What is left without mismatch comes from the charges that the switches leave on SUM1, B1 and OUT1 and from the OTAs' finite gain, and the set-point budget holds it within 1 mV at every level and corner.

This file is written by scripts/systematic_table.py, which `make systematic` runs (signoff sim of sweeps/systematic.toml with --at level=0,4,8 on commit f774d8e, runs in build/systematic/runs). Every figure is from the schematic with estimated wire loads.

## Result

15 of 15 runs gave figures. The largest error is -1.21 mV at level 0 at ss_hot, outside the 1 mV of the budget.

| corner | level 0 | level 4 | level 8 |
|---|---|---|---|
| tt | -0.992 (drift 0.0087) | -0.562 (drift 0.0019) | 0.244 (drift 0.0078) |
| ss_cold | 0.000126 (drift 0.0029) | 0.557 (drift 0.0035) | 1.19 (drift -0.034) (outside) |
| ss_hot | -1.21 (drift 0.0025) (outside) | -0.748 (drift 0.0004) | -0.0924 (drift 0.002) |
| ff_cold | -0.85 (drift -0.0043) | -0.401 (drift 0.0035) | 0.401 (drift 0.0003) |
| ff_hot | 0.723 (drift 0.0039) | 0.434 (drift 0.0036) | 0.519 (drift 0.0031) |

## OTA input errors

| corner | level | ota1_input_mv | ota2_input_mv |
|---|---|---|---|
| tt | 0 | 0.0914 | 0.0221 |
| tt | 4 | 0.0822 | 0.0575 |
| tt | 8 | 0.0726 | 0.0965 |
| ss_cold | 0 | 0.0512 | 0.0208 |
| ss_cold | 4 | 0.0461 | 0.0454 |
| ss_cold | 8 | 0.0401 | 0.0727 |
| ss_hot | 0 | 0.115 | -0.071 |
| ss_hot | 4 | 0.125 | 0.0677 |
| ss_hot | 8 | 0.137 | 0.214 |
| ff_cold | 0 | 0.0529 | 0.0607 |
| ff_cold | 4 | 0.0519 | 0.0593 |
| ff_cold | 8 | 0.0508 | 0.0588 |
| ff_hot | 0 | 0.2 | -0.0215 |
| ff_hot | 4 | 0.189 | 0.079 |
| ff_hot | 8 | 0.178 | 0.187 |

## Failed runs

None.
