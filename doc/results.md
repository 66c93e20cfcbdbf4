# Results over corners

Made by scripts/results_table.py from the values of `signoff run signoff/ranked_vset.toml, in the .ci/run of commit 6816ffe`. The transistor figures are from the schematic, with the unit array extracted from its layout (capacitance only) in every bench that holds it. The model's rows come from the behavioural model with its parameters from block simulations at each corner, the logic's from the RTL in Icarus and from the routed logic. Rows with samples are the worst of 30 fixed-seed mismatch samples at tt. A blank cell is a corner at which the row is not judged. 'not run' marks a row whose bench is not built yet, which is on `signoff/pending`, or whose run gave no value at that corner.

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ripple | ripple.vset_ripple_mv | at most 3 mV | 1.408 | 1.38 | 1.681 | 2.192 | 1.863 |
| settle | step.settle_us | at most 20 us | 13.59 | 13.53 | 10.63 | 14.01 | 13.52 |
| psrr | psrr.psrr_db | at least 30 dB | 37.25 | 40.4 | 39.4 | 35.2 | 35.03 |
| unit_sigma | unit_match.unit_sigma_pct | at most 0.5 % | 0.293, 30 samples |  |  |  |  |
| atest | atest.atest_error_pct | at most 0.2 % | 0.003744, 30 samples |  |  |  |  |
| inl | levels.inl_mv | at most 2 mV | 0.4353 | 0.9344 | 1.129 | 0.1217 | 0.2266 |
| power | power.power_mw | at most 0.4 mW | 0.2421 |  |  |  |  |
| sndr (stretch) | model.sndr_db | at least 60 dB | 56.96 (miss) | 58.06 (miss) | 56.6 (miss) | 57.08 (miss) | 54.76 (miss) |
| function_typ | step.vset_error_mv | at most 10 mV | 0.8794 |  |  |  |  |
| function | step.vset_track_mv | at most 5 mV | 1.891 | 1.56 | 2.802 | 1.317 | 0.6164 |
| stability | ota_loop.phase_margin_deg | at least 60 deg | 63.94 | 62.86 | 65.89 | 61.41 | 61.74 |
| model_agreement | model.settle_error_pct | at most 15 % | 0.02625 | 2.291 | 4.087 | 2.486 | 3.465 |
| logic_bench | logic.failures | at most 0 | 0 |  |  |  |  |
| logic_reset | logic.unknown_outputs | at most 0 | 0 |  |  |  |  |
| slack_slow | flow.slack_slow_ns | at least 0 ns | 0.8773 |  |  |  |  |
| slack_fast | flow.slack_fast_ns | at least 0 ns | 0.2502 |  |  |  |  |
| routed | flow.route_violations | at most 0 | 0 |  |  |  |  |
| crossover | driver.both_off_ns | at most 0 ns | 0 | 0 | 0 | 0 | 0 |
| atest_corners | atest.atest_error_pct | at most 0.2 % | 0.001246 | 0.003776 | 0.01959 | 0.000849 | 0.04997 |
| filter_tau_unloaded | vset_filter.tau_unloaded_us | at least 0.3, at most 0.6 us | 0.3823 | 0.4576 | 0.4716 | 0.3071 | 0.3164 |
| filter_tau_loaded | vset_filter.tau_loaded_us | at least 0.3, at most 0.6 us | 0.4835 | 0.5679 | 0.5852 | 0.3974 | 0.4094 |
| nonoverlap | clock.nonoverlap_min_ns | at least 2 ns | 4.728 | 6.313 | 8.001 | 3.033 | 4.205 |
| biquad_q | model_biquad.biquad_q | at least 0.65, at most 0.75 | 0.6928 | 0.6923 | 0.6872 | 0.6936 | 0.6829 |
