# Set-point under mismatch

The function rows run without mismatch, while the offsets of both OTAs reach VSET through the biquad. We run the set-point bench (benches/setpoint.sp) at level 4, with the DAC node fed 40 uA from the bench into rdac, over 30 fixed-seed mismatch samples at tt. The bench holds the bias mirror, the clock generator, the switched-capacitor network, both OTAs and the VSET filter with 2 pF on VSET, and starts from a supply ramp.

vset_offset_mv is VSET less the DAC node less 0.3 V, each averaged over the last 8 clock cycles of 48 (20 to 24 us). vset_drift_mv is its change from the 8 cycles before, about 0.2 mV from the tail of the damped approach. A 40 us run of the same bench at tt without mismatch moved the 20 to 24 us figure by only 0.02 mV, so 48 cycles are enough. ota1_input_mv and ota2_input_mv are each OTA's summing node less VCM late in both phases, which is the OTA's input error. The worst sample is judged in magnitude against the function row of signoff/ranked_vset.toml (at most 5 mV).

This file is written by scripts/mismatch_table.py, which `make mismatch` runs (signoff sim of sweeps/mismatch.toml, runs in build/mismatch/runs). Every figure is from the schematic with estimated wire loads.

## Result

29 of 30 samples ran. The worst set-point error is -9.12 mV, which misses the function row.

| figure | mean | sigma | worst | limit |
|---|---|---|---|---|
| vset_offset_mv | 0.2263 | 4.55 | -9.12 | at most 5 mV in magnitude |
| vset_drift_mv | 0.184 | 0.0321 | 0.2532 |  |
| ota1_input_mv | 0.195 | 0.862 | 2.175 |  |
| ota2_input_mv | -0.08611 | 0.93 | -2.176 |  |

## Where the error comes from

A least-squares fit over the samples gives vset_offset_mv = 4.39 ota1_input_mv +1.9 ota2_input_mv -0.467 mV. OTA1's input error then accounts for 3.79 mV of the sigma at VSET and OTA2's for 1.77 mV, and 0.511 mV is left to the rest (capacitor and switch mismatch).

## Samples

| sample | vset_offset_mv | vset_drift_mv | ota1_input_mv | ota2_input_mv |
|---|---|---|---|---|
| 1 | -0.9071 | 0.2198 | 0.0464 | -0.02225 |
| 2 | 6.611 (miss) | 0.1534 | 2.175 | -1.148 |
| 3 | 3.611 | 0.162 | 1.079 | -0.5702 |
| 4 | -1.539 | 0.2281 | -0.06135 | -0.8239 |
| 5 | -7.858 (miss) | 0.1889 | -1.379 | -1.218 |
| 6 | -0.3574 | 0.1471 | 0.1831 | -0.4664 |
| 7 | 0.5677 | 0.1959 | -0.2896 | 0.8234 |
| 8 | 0.6489 | 0.1723 | 0.3557 | -0.05465 |
| 9 | 7.284 (miss) | 0.1632 | 1.347 | 0.432 |
| 10 | -6.396 (miss) | 0.1598 | -0.9539 | -0.6366 |
| 11 | 1.27 | 0.1824 | 0.4235 | -0.0713 |
| 12 | -4.583 | 0.1278 | -0.1928 | -1.032 |
| 13 | -4.652 | 0.1947 | -0.4091 | -1.159 |
| 14 | -9.12 (miss) | 0.2283 | -1.062 | -2.176 |
| 15 | -2.954 | 0.1957 | -0.4543 | -0.0741 |
| 16 | 4.305 | 0.1685 | 1.015 | 0.1584 |
| 17 | 8.59 (miss) | 0.17 | 1.757 | 0.7369 |
| 18 | 2.531 | 0.2165 | 0.8821 | -0.4521 |
| 19 | -3.316 | 0.2043 | -0.6124 | -0.1935 |
| 20 | -4.307 | 0.2068 | -1.073 | 0.6454 |
| 21 | -2.834 | 0.2093 | -0.4138 | -0.1375 |
| 22 | 4.113 | 0.2316 | 0.3558 | 1.622 |
| 23 | 4.511 | 0.1499 | 0.5499 | 1.441 |
| 24 | 4.366 | 0.1385 | 0.6533 | 0.9116 |
| 25 | 2.065 | 0.133 | 1.161 | -1.164 |
| 26 | 3.153 | 0.1826 | 0.171 | 1.458 |
| 27 | 0.0589 | 0.1818 | 0.2022 | -0.5604 |
| 28 | run failed |  |  |  |
| 29 | -2.284 | 0.1699 | -0.4244 | 0.0595 |
| 30 | 3.982 | 0.2532 | 0.623 | 1.174 |

## Failed runs

- sample 28: doAnalyses: TRAN:  Timestep too small; time = 4.51903e-06, timestep = 5e-21: trouble with node "vdda"
