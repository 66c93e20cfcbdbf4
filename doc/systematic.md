# Systematic set-point

The set-point bench (benches/setpoint.sp) runs without mismatch at levels 0, 4 and 8 at each corner of signoff/ranked_vset.limits.toml. The DAC node is fed ten microamperes a unit from the bench into rdac. vset_offset_mv is VSET less the DAC node less 0.3 V averaged over the last 8 clock cycles of 72 (32 to 36 us), and vset_drift_mv is its change from the 8 cycles before. What is left without mismatch comes from the charges that the switches leave on SUM1, B1 and OUT1 and from the OTAs' finite gain, and the set-point budget holds it within 1 mV at every level and corner.

This file is written by scripts/systematic_table.py, which `make systematic` runs (signoff sim of sweeps/systematic.toml with --at level=0,4,8 on commit 53e8a99, runs in build/systematic/runs). Every figure is from the schematic with estimated wire loads.

## Result

15 of 15 runs gave figures. The largest error is -1.66 mV at level 8 at ss_hot, outside the 1 mV of the budget.

| corner | level 0 | level 4 | level 8 |
|---|---|---|---|
| tt | 0.137 (drift 0.0072) | -0.359 (drift 0.011) | -0.597 (drift 0.017) |
| ss_cold | 1.1 (drift 0.0072) (outside) | 0.601 (drift -0.01) | 0.0782 (drift 0.0016) |
| ss_hot | 0.826 (drift 0.0084) | -0.428 (drift 0.0082) | -1.66 (drift 0.0042) (outside) |
| ff_cold | 0.0496 (drift 0.0032) | -0.233 (drift 0.0025) | -0.195 (drift 0.001) |
| ff_hot | 1.55 (drift 0.0056) (outside) | 0.549 (drift 0.0058) | -0.114 (drift 0.0099) |

## OTA input errors

| corner | level | ota1_input_mv | ota2_input_mv |
|---|---|---|---|
| tt | 0 | 0.0833 | 0.142 |
| tt | 4 | 0.0795 | 0.0984 |
| tt | 8 | 0.0753 | 0.0546 |
| ss_cold | 0 | 0.0475 | 0.0964 |
| ss_cold | 4 | 0.0451 | 0.0654 |
| ss_cold | 8 | 0.0418 | 0.0346 |
| ss_hot | 0 | 0.134 | 0.162 |
| ss_hot | 4 | 0.13 | 0.125 |
| ss_hot | 8 | 0.127 | 0.0921 |
| ff_cold | 0 | 0.0515 | 0.109 |
| ff_cold | 4 | 0.0512 | 0.0801 |
| ff_cold | 8 | 0.0511 | 0.051 |
| ff_hot | 0 | 0.195 | 0.238 |
| ff_hot | 4 | 0.187 | 0.183 |
| ff_hot | 8 | 0.179 | 0.131 |

## Failed runs

None.
