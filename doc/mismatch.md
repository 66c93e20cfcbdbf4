# Set-point under mismatch

The function rows run without mismatch, while the offsets of both OTAs reach VSET through the biquad. We run the set-point bench (benches/setpoint.sp) over 30 fixed-seed mismatch samples at tt at level 4 and ss_hot at level 0, with the DAC node fed 10 uA a unit from the bench into rdac. The bench holds the bias mirror, the clock generator, the switched-capacitor network, both OTAs and the VSET filter with 2 pF on VSET, and starts from a supply ramp. The second point is ss_hot at level 0, the corner and level with the largest systematic error in the runs of the last make systematic (-1.21 mV in build/systematic/runs, described in Systematic set-point). Mismatch there adds to the most error without it.

vset_offset_mv is VSET less the DAC node less 0.3 V, each averaged over the last 8 clock cycles of 72 (32 to 36 us). vset_drift_mv is its change from the 8 cycles before, which shows how far VSET still is from rest at the end of the run. ota1_input_mv and ota2_input_mv are each OTA's summing node less VCM late in both phases, which is the OTA's input error. Every sample of each point is judged in magnitude against the function row of signoff/ranked_vset.toml (at most 5 mV).

## tt at level 4

This file is written by scripts/mismatch_table.py, which `make mismatch` runs (signoff sim of sweeps/mismatch.toml with --corner tt --samples 30 --at level=4 on commit 8f199ab, runs in build/mismatch/tt_level4). Every figure is from the schematic with estimated wire loads.

### Result

30 of 30 samples ran and 0 of them miss the function row. The worst set-point error is -2.108 mV, which meets the function row.

| figure | mean | sigma | worst | limit |
|---|---|---|---|---|
| vset_offset_mv | -0.7661 | 0.676 | -2.108 | at most 5 mV in magnitude |
| vset_drift_mv | 0.002637 | 0.00612 | 0.0168 |  |
| ota1_input_mv | -0.05674 | 0.929 | -2.617 |  |
| ota2_input_mv | 0.05294 | 0.31 | 0.7006 |  |

### Where the error comes from

A least-squares fit over the samples gives vset_offset_mv = -0.0195 ota1_input_mv +1.19 ota2_input_mv -0.83 mV. OTA1's input error then accounts for 0.0181 mV of the sigma at VSET and OTA2's for 0.369 mV, and 0.566 mV is left to the rest (capacitor and switch mismatch).

### Samples

| sample | vset_offset_mv | vset_drift_mv | ota1_input_mv | ota2_input_mv |
|---|---|---|---|---|
| 1 | -1.122 | 0.0034 | -0.5171 | 0.2434 |
| 2 | -1.404 | 0.0012 | -0.2582 | 0.00515 |
| 3 | -1.265 | 0.0021 | 0.6554 | -0.3515 |
| 4 | -0.4656 | -0.0017 | -1.852 | -0.1878 |
| 5 | 0.9047 | 0.0103 | -0.6005 | 0.07385 |
| 6 | -0.1091 | 0.0045 | 0.08285 | 0.2019 |
| 7 | -0.5448 | 0.0068 | -0.742 | 0.1124 |
| 8 | -0.8179 | -0.0035 | -2.617 | 0.1424 |
| 9 | -0.1233 | -0.0087 | -0.6496 | 0.03045 |
| 10 | -0.718 | -0.0049 | 1.124 | 0.1979 |
| 11 | -0.8149 | 5.551e-14 | -0.3156 | 0.085 |
| 12 | -1.36 | 0.0109 | -1.044 | 0.4359 |
| 13 | -0.7156 | 0.0022 | 1.652 | 0.0304 |
| 14 | -0.1438 | -0.0009 | -0.8863 | 0.06705 |
| 15 | -0.7112 | 0.0059 | 0.3516 | 0.1532 |
| 16 | -1.425 | 0.0131 | 0.5999 | -0.2227 |
| 17 | -1.136 | 0.002 | 0.6609 | -0.01525 |
| 18 | -1.185 | 0.0058 | -0.9066 | -0.3586 |
| 19 | -0.5217 | 0.0025 | 0.3001 | -0.1381 |
| 20 | -1.564 | 0.0051 | 1.105 | -0.3512 |
| 21 | -0.7454 | -0.0068 | 0.5809 | 0.3212 |
| 22 | 0.0772 | 0.0026 | 0.1912 | 0.4828 |
| 23 | -2.108 | -0.0097 | -0.8159 | -0.4649 |
| 24 | -0.2386 | 0.0018 | 1.544 | 0.2046 |
| 25 | -0.3798 | -0.0005 | 0.2772 | 0.3805 |
| 26 | -0.1774 | 0.011 | 0.2098 | 0.6 |
| 27 | -0.7418 | -0.0003 | 0.3738 | -0.5431 |
| 28 | -1.614 | 0.003 | 0.0855 | 0.06795 |
| 29 | 0.1996 | 0.0168 | -0.09045 | 0.7006 |
| 30 | -2.014 | 0.0051 | -0.2013 | -0.315 |

### Failed runs

None.

## ss_hot at level 0

This file is written by scripts/mismatch_table.py, which `make mismatch` runs (signoff sim of sweeps/mismatch.toml with --corner ss_hot --samples 30 --at level=0 on commit 8f199ab with uncommitted changes, runs in build/mismatch/ss_hot_level0). Every figure is from the schematic with estimated wire loads.

### Result

30 of 30 samples ran and 0 of them miss the function row. The worst set-point error is -3.033 mV, which meets the function row.

| figure | mean | sigma | worst | limit |
|---|---|---|---|---|
| vset_offset_mv | -1.407 | 0.779 | -3.033 | at most 5 mV in magnitude |
| vset_drift_mv | 0.001831 | 0.00199 | 0.005309 |  |
| ota1_input_mv | -0.03978 | 1.03 | -2.786 |  |
| ota2_input_mv | -0.07792 | 0.324 | -0.6757 |  |

### Where the error comes from

A least-squares fit over the samples gives vset_offset_mv = 0.0238 ota1_input_mv +1.02 ota2_input_mv -1.33 mV. OTA1's input error then accounts for 0.0244 mV of the sigma at VSET and OTA2's for 0.331 mV, and 0.705 mV is left to the rest (capacitor and switch mismatch).

### Samples

| sample | vset_offset_mv | vset_drift_mv | ota1_input_mv | ota2_input_mv |
|---|---|---|---|---|
| 1 | -1.682 | 0.003989 | -0.6306 | 0.1706 |
| 2 | -2.206 | -0.000534 | -0.2151 | -0.1153 |
| 3 | -1.063 | -0.000993 | 0.6271 | -0.4662 |
| 4 | -0.7973 | -0.000222 | -1.98 | -0.3461 |
| 5 | 0.2162 | 0.001696 | -0.5921 | -0.05915 |
| 6 | -0.8414 | 0.00328 | 0.2094 | 0.0613 |
| 7 | -0.8247 | 0.004437 | -0.5829 | -0.0004 |
| 8 | -1.868 | 0.003082 | -2.786 | 0.0232 |
| 9 | -0.4551 | 0.003088 | -0.5641 | -0.1076 |
| 10 | -1.422 | 0.00166 | 1.294 | 0.09625 |
| 11 | -1.717 | 0.001262 | -0.366 | -0.05955 |
| 12 | -2.554 | 0.005309 | -1.135 | 0.2692 |
| 13 | -1.048 | 0.000284 | 1.795 | -0.1451 |
| 14 | -0.712 | 0.001143 | -1.167 | -0.03175 |
| 15 | -1.833 | -0.004732 | 0.3513 | -0.0198 |
| 16 | -1.903 | 0.002823 | 0.6886 | -0.2794 |
| 17 | -2.076 | 0.003637 | 0.9042 | -0.1247 |
| 18 | -2.214 | 0.001338 | -1.065 | -0.5637 |
| 19 | -0.8827 | 0.001884 | 0.4051 | -0.2686 |
| 20 | -2.421 | 0.001499 | 1.284 | -0.5307 |
| 21 | -1.117 | 0.002726 | 0.5252 | 0.2182 |
| 22 | -0.8277 | 0.002071 | 0.0972 | 0.4058 |
| 23 | -2.524 | 0.001489 | -1.043 | -0.608 |
| 24 | -1.215 | 0.001919 | 1.796 | 0.03675 |
| 25 | -0.8359 | 0.001788 | 0.3532 | 0.3286 |
| 26 | -0.6414 | -0.001149 | 0.3835 | 0.4641 |
| 27 | -1.198 | 0.004237 | 0.3275 | -0.6757 |
| 28 | -2.202 | 0.002896 | 0.05855 | -0.0882 |
| 29 | -0.3099 | 0.002675 | -0.1308 | 0.5772 |
| 30 | -3.033 | 0.002351 | -0.0348 | -0.4988 |

### Failed runs

None.
