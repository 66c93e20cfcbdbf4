# Results over corners

Made by scripts/results_table.py from the values of `signoff run signoff/ranked_vset.toml, in the .ci/run of commit 9ff1f2a`. The transistor figures are from the schematic, with the unit array extracted from its layout (capacitance only) in every bench that holds it. The model's rows come from the behavioural model with its parameters from block simulations at each corner, the logic's from the RTL in Icarus and from the routed logic. Rows with samples are the worst of 30 fixed-seed mismatch samples at tt. A blank cell is a corner at which the row is not judged. 'not run' marks a row whose bench is not built yet, which is on `signoff/pending`, or whose run gave no value at that corner.

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ripple | ripple.vset_ripple_mv | at most 3 mV | 1.696 | 1.489 | 0.929 | 2.323 | 1.888 |
| settle | step.settle_us | at most 20 us | 13.76 | 13.53 | 13.8 | 13.26 | 13.77 |
| psrr | psrr.psrr_db | at least 30 dB | 35.36 | 37.55 | 38.16 | 32.89 | 33.77 |
| unit_sigma | unit_match.unit_sigma_pct | at most 0.5 % | 0.293, 30 samples |  |  |  |  |
| atest | atest.atest_error_pct | at most 0.2 % | 0.003744, 30 samples |  |  |  |  |
| inl | levels.inl_mv | at most 2 mV | 0.4355 | 0.9277 | 1.131 | 0.1228 | 0.2294 |
| power | power.power_mw | at most 0.4 mW | 0.2471 |  |  |  |  |
| sndr (stretch) | model.sndr_db | at least 60 dB | 57.01 (miss) | 58.28 (miss) | 56.69 (miss) | 57.13 (miss) | 54.85 (miss) |
| function_typ | step.vset_error_mv | at most 10 mV | 1.527 |  |  |  |  |
| function | step.vset_track_mv | at most 5 mV | 1.277 | 1.171 | 3.088 | 1.867 | 3.522 |
| stability | ota_loop.phase_margin_deg | at least 60 deg | 79.98 | 66.69 | 81.7 | 74.07 | 75.44 |
| model_agreement | model.settle_error_pct | at most 15 % | 5.674 | 1.932 | 3.236 | 3.006 | 6.348 |
| logic_bench | logic.failures | at most 0 | 0 |  |  |  |  |
| logic_reset | logic.unknown_outputs | at most 0 | 0 |  |  |  |  |
| slack_slow | flow.slack_slow_ns | at least 0 ns | 0.914 |  |  |  |  |
| slack_fast | flow.slack_fast_ns | at least 0 ns | 0.2694 |  |  |  |  |
| routed | flow.route_violations | at most 0 | 0 |  |  |  |  |
| crossover | driver.both_off_ns | at most 0 ns | 0 | 0 | 0 | 0 | 0 |
| atest_corners | atest.atest_error_pct | at most 0.2 % | 0.001246 | 0.003776 | 0.01959 | 0.000849 | 0.04997 |
| filter_tau_unloaded | vset_filter.tau_unloaded_us | at least 0.3, at most 0.6 us | 0.3823 | 0.4576 | 0.4716 | 0.307 | 0.3164 |
| filter_tau_loaded | vset_filter.tau_loaded_us | at least 0.3, at most 0.6 us | 0.4835 | 0.5678 | 0.5851 | 0.3973 | 0.4094 |
| nonoverlap | clock.nonoverlap_min_ns | at least 2 ns | 4.665 | 6.227 | 7.894 | 2.991 | 4.157 |
| biquad_q | model_biquad.biquad_q | at least 0.65, at most 0.75 | 0.6934 | 0.7023 | 0.6953 | 0.6936 | 0.6934 |
