# Set-point under mismatch

The function rows run without mismatch, while the offsets of both OTAs reach VSET through the biquad. We run the set-point bench (benches/setpoint.sp) at level 4, with the DAC node fed 40 uA from the bench into rdac, over 30 fixed-seed mismatch samples at tt. The bench holds the bias mirror, the clock generator, the switched-capacitor network, both OTAs and the VSET filter with 2 pF on VSET, and starts from a supply ramp.

vset_offset_mv is VSET less the DAC node less 0.3 V, each averaged over the last 8 clock cycles of 48 (20 to 24 us). vset_drift_mv is its change from the 8 cycles before, which shows how far VSET still is from rest at the end of the run. ota1_input_mv and ota2_input_mv are each OTA's summing node less VCM late in both phases, which is the OTA's input error. The worst sample is judged in magnitude against the function row of signoff/ranked_vset.toml (at most 5 mV).

This file is written by scripts/mismatch_table.py, which `make mismatch` runs (signoff sim of sweeps/mismatch.toml, runs in build/mismatch/runs). Every figure is from the schematic with estimated wire loads.

## Result

30 of 30 samples ran. The worst set-point error is -3.249 mV, which meets the function row.

| figure | mean | sigma | worst | limit |
|---|---|---|---|---|
| vset_offset_mv | -0.7087 | 0.857 | -3.249 | at most 5 mV in magnitude |
| vset_drift_mv | -0.4269 | 0.0204 | -0.4772 |  |
| ota1_input_mv | 0.2351 | 0.842 | 1.849 |  |
| ota2_input_mv | -0.07232 | 0.356 | -1.076 |  |

## Where the error comes from

A least-squares fit over the samples gives vset_offset_mv = 0.177 ota1_input_mv +1.68 ota2_input_mv -0.629 mV. OTA1's input error then accounts for 0.149 mV of the sigma at VSET and OTA2's for 0.599 mV, and 0.581 mV is left to the rest (capacitor and switch mismatch).

## Samples

| sample | vset_offset_mv | vset_drift_mv | ota1_input_mv | ota2_input_mv |
|---|---|---|---|---|
| 1 | -1.413 | -0.4537 | -0.7518 | -0.1751 |
| 2 | -1.292 | -0.4181 | -1.002 | -0.1267 |
| 3 | -0.3795 | -0.4277 | -0.0474 | 0.1769 |
| 4 | -0.5442 | -0.424 | -0.258 | -0.199 |
| 5 | 1.292 | -0.4012 | 0.9345 | 0.092 |
| 6 | -0.9531 | -0.4314 | 1.849 | -0.4572 |
| 7 | -0.2474 | -0.4408 | 0.1376 | 0.1852 |
| 8 | -2.389 | -0.3968 | 0.0236 | -1.076 |
| 9 | -0.6494 | -0.4452 | -0.0153 | -0.455 |
| 10 | -0.8904 | -0.4386 | 0.5173 | -0.1575 |
| 11 | -0.9313 | -0.4077 | 0.0033 | -0.1205 |
| 12 | -3.249 | -0.4299 | -1.167 | -0.9709 |
| 13 | 0.3033 | -0.3799 | -0.303 | 0.4718 |
| 14 | -0.1008 | -0.4026 | 0.523 | -0.09945 |
| 15 | -0.372 | -0.4307 | -0.9965 | 0.194 |
| 16 | -1.24 | -0.4138 | -0.2853 | -0.1819 |
| 17 | -0.7956 | -0.4355 | 0.5476 | 0.06375 |
| 18 | -0.6391 | -0.4312 | 1.174 | -0.0863 |
| 19 | -0.7616 | -0.4491 | 1.307 | -0.5903 |
| 20 | -0.3725 | -0.4772 | 1.768 | 0.2119 |
| 21 | -0.9704 | -0.4137 | -0.4168 | 0.0592 |
| 22 | 0.1855 | -0.4167 | -0.6718 | 0.2689 |
| 23 | -0.7699 | -0.4081 | -0.3108 | 0.2969 |
| 24 | -0.4412 | -0.4331 | -0.737 | -0.2586 |
| 25 | -0.667 | -0.4369 | 1.115 | 0.0673 |
| 26 | -0.6891 | -0.4587 | 0.5902 | 0.1116 |
| 27 | 0.9736 | -0.4089 | 0.3468 | 0.3851 |
| 28 | -1.55 | -0.4475 | 0.5763 | -0.0018 |
| 29 | -0.5049 | -0.424 | 1.339 | 0.0803 |
| 30 | -1.206 | -0.4252 | 1.263 | 0.1217 |

## Failed runs

None.
