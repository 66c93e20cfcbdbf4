# Set-point under mismatch

The function rows run without mismatch, while the offsets of both OTAs reach VSET through the biquad. We run the set-point bench (benches/setpoint.sp) over 30 fixed-seed mismatch samples at tt at level 4 and ss_hot at level 8, with the DAC node fed 10 uA a unit from the bench into rdac. The bench holds the bias mirror, the clock generator, the switched-capacitor network, both OTAs and the VSET filter with 2 pF on VSET, and starts from a supply ramp. The second point is ss_hot at level 8, the corner and level with the largest systematic error in the runs of the last make systematic (-1.66 mV in build/systematic/runs, described in Systematic set-point). Mismatch there adds to the most error without it.

vset_offset_mv is VSET less the DAC node less 0.3 V, each averaged over the last 8 clock cycles of 72 (32 to 36 us). vset_drift_mv is its change from the 8 cycles before, which shows how far VSET still is from rest at the end of the run. ota1_input_mv and ota2_input_mv are each OTA's summing node less VCM late in both phases, which is the OTA's input error. Every sample of each point is judged in magnitude against the function row of signoff/ranked_vset.toml (at most 5 mV).

## tt at level 4

This file is written by scripts/mismatch_table.py, which `make mismatch` runs (signoff sim of sweeps/mismatch.toml with --corner tt --samples 30 --at level=4 on commit 47a9c69 with uncommitted changes, runs in build/mismatch/tt_level4). Every figure is from the schematic with estimated wire loads.

### Result

30 of 30 samples ran and 0 of them miss the function row. The worst set-point error is -3.314 mV, which meets the function row.

| figure | mean | sigma | worst | limit |
|---|---|---|---|---|
| vset_offset_mv | -0.8151 | 0.82 | -3.314 | at most 5 mV in magnitude |
| vset_drift_mv | 0.006007 | 0.0105 | 0.0292 |  |
| ota1_input_mv | 0.2352 | 0.842 | 1.849 |  |
| ota2_input_mv | -0.07329 | 0.356 | -1.077 |  |

### Where the error comes from

A least-squares fit over the samples gives vset_offset_mv = 0.194 ota1_input_mv +1.63 ota2_input_mv -0.741 mV. OTA1's input error then accounts for 0.163 mV of the sigma at VSET and OTA2's for 0.581 mV, and 0.541 mV is left to the rest (capacitor and switch mismatch).

### Samples

| sample | vset_offset_mv | vset_drift_mv | ota1_input_mv | ota2_input_mv |
|---|---|---|---|---|
| 1 | -1.596 | 0.016 | -0.7517 | -0.1764 |
| 2 | -1.467 | 0.0088 | -1.002 | -0.1278 |
| 3 | -0.3854 | 0.0097 | -0.0473 | 0.1757 |
| 4 | -0.3559 | 0.0125 | -0.2579 | -0.1998 |
| 5 | 1.042 | 0.0067 | 0.9346 | 0.0911 |
| 6 | -0.9265 | 0.0225 | 1.849 | -0.4584 |
| 7 | -0.2859 | 0.0076 | 0.1376 | 0.184 |
| 8 | -2.467 | 0.0064 | 0.0237 | -1.077 |
| 9 | -0.7056 | 0.0042 | -0.0152 | -0.4561 |
| 10 | -1.101 | -0.0019 | 0.5175 | -0.1593 |
| 11 | -0.9858 | -0.0001 | 0.0035 | -0.1214 |
| 12 | -3.314 | 0.0072 | -1.167 | -0.9718 |
| 13 | 0.0928 | -0.0013 | -0.3029 | 0.4709 |
| 14 | -0.2782 | 0.0079 | 0.5231 | -0.1004 |
| 15 | -0.5245 | 0.0056 | -0.9964 | 0.1929 |
| 16 | -1.223 | -0.008 | -0.2852 | -0.1821 |
| 17 | -0.8706 | 0.011 | 0.5477 | 0.0624 |
| 18 | -0.601 | 0.0292 | 1.174 | -0.08705 |
| 19 | -1.028 | 0.0033 | 1.307 | -0.591 |
| 20 | -0.6232 | -0.0018 | 1.769 | 0.2109 |
| 21 | -0.9762 | 0.0198 | -0.4167 | 0.05865 |
| 22 | -0.1201 | 0.0112 | -0.6717 | 0.2677 |
| 23 | -0.8417 | -0.0023 | -0.3106 | 0.2967 |
| 24 | -0.7992 | 0.0056 | -0.7369 | -0.2597 |
| 25 | -0.7296 | -0.011 | 1.115 | 0.06705 |
| 26 | -0.7535 | -0.0144 | 0.5903 | 0.1106 |
| 27 | 0.7481 | 0.0139 | 0.3468 | 0.3839 |
| 28 | -1.587 | -0.0137 | 0.5764 | -0.00315 |
| 29 | -0.6014 | 0.0019 | 1.339 | 0.0794 |
| 30 | -1.19 | 0.0237 | 1.263 | 0.1203 |

### Failed runs

None.

## ss_hot at level 8

This file is written by scripts/mismatch_table.py, which `make mismatch` runs (signoff sim of sweeps/mismatch.toml with --corner ss_hot --samples 30 --at level=8 on commit f6e388c, runs in build/mismatch/ss_hot_level8). Every figure is from the schematic with estimated wire loads.

### Result

30 of 30 samples ran and 0 of them miss the function row. The worst set-point error is -3.775 mV, which meets the function row.

| figure | mean | sigma | worst | limit |
|---|---|---|---|---|
| vset_offset_mv | -1.969 | 0.672 | -3.775 | at most 5 mV in magnitude |
| vset_drift_mv | 0.003333 | 0.00243 | 0.0102 |  |
| ota1_input_mv | 0.2563 | 0.903 | 1.96 |  |
| ota2_input_mv | -0.08684 | 0.367 | -1.111 |  |

### Where the error comes from

A least-squares fit over the samples gives vset_offset_mv = 0.128 ota1_input_mv +1.36 ota2_input_mv -1.88 mV. OTA1's input error then accounts for 0.116 mV of the sigma at VSET and OTA2's for 0.498 mV, and 0.416 mV is left to the rest (capacitor and switch mismatch).

### Samples

| sample | vset_offset_mv | vset_drift_mv | ota1_input_mv | ota2_input_mv |
|---|---|---|---|---|
| 1 | -2.881 | 0.0033 | -0.9921 | -0.2162 |
| 2 | -2.171 | 0.005 | -1.112 | -0.195 |
| 3 | -2.166 | 0.0057 | -0.02195 | 0.1303 |
| 4 | -1.774 | 0.0009 | 0.0315 | -0.2379 |
| 5 | -0.3753 | 0.0004 | 1.091 | 0.1182 |
| 6 | -2.101 | 0.0051 | 1.96 | -0.4859 |
| 7 | -1.694 | 0.0029 | 0.3582 | 0.1921 |
| 8 | -3.352 | 0.0021 | 0.04345 | -1.111 |
| 9 | -2.461 | 0.0043 | -0.0285 | -0.4774 |
| 10 | -2.144 | 0.0102 | 0.4072 | -0.1895 |
| 11 | -1.874 | 0.0043 | -5.551e-14 | -0.14 |
| 12 | -3.775 | 0.0043 | -1.438 | -1.038 |
| 13 | -1.595 | 0.0021 | -0.0389 | 0.4802 |
| 14 | -1.799 | 0.0027 | 0.5554 | -0.1109 |
| 15 | -1.433 | 0.0032 | -1.148 | 0.1461 |
| 16 | -2.346 | 1.11e-13 | -0.2603 | -0.193 |
| 17 | -1.697 | 0.0071 | 0.5229 | 0.06385 |
| 18 | -1.558 | 0.0025 | 1.099 | -0.1192 |
| 19 | -2.522 | 0.0025 | 1.592 | -0.5721 |
| 20 | -1.684 | 0.004 | 1.693 | 0.19 |
| 21 | -2.198 | 0.0037 | -0.3951 | -0.0025 |
| 22 | -1.315 | 0.0055 | -0.5522 | 0.2802 |
| 23 | -1.901 | -0.0039 | -0.2324 | 0.316 |
| 24 | -1.816 | 0.0021 | -0.9006 | -0.2173 |
| 25 | -1.768 | 0.0031 | 1.21 | 0.0309 |
| 26 | -1.764 | 0.002 | 0.7036 | 0.0826 |
| 27 | -0.5511 | 0.0053 | 0.1784 | 0.3581 |
| 28 | -2.413 | 0.0027 | 0.6503 | 0.03085 |
| 29 | -1.889 | 0.0031 | 1.441 | 0.1449 |
| 30 | -2.062 | 0.0038 | 1.273 | 0.1359 |

### Failed runs

None.
