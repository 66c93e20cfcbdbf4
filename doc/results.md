# Results over corners

Made by scripts/results_table.py from the values of `signoff run signoff/ranked_vset.toml`. Every figure is from the schematic with estimated wire loads. Rows with samples are the worst of 30 fixed-seed mismatch samples at tt. 'not run' marks a row whose bench is not built yet or whose run gave no value at that corner; each such row is on `signoff/pending`.

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ripple | ripple.vset_ripple_mv | at most 3 mV | not run | not run | not run | not run | not run |
| settle | step.settle_us | at most 20 us | 13.27 | 13.28 | 13.35 | 13.01 | 13.27 |
| psrr | psrr.psrr_db | at least 30 dB | 37.54 | 39.93 | 40.36 | 34.71 | 35.31 |
| unit_sigma | unit_match.unit_sigma_pct | at most 0.5 % | 0.2684, 30 samples | not run | not run | not run | not run |
| atest | atest.atest_error_pct | at most 0.2 % | 0.003758, 30 samples | not run | not run | not run | not run |
| inl | levels.inl_mv | at most 2 mV | 0.03993 | 0.04195 | 0.05564 | 0.03121 | 0.06171 |
| power | power.power_mw | at most 0.4 mW | 0.2078 | not run | not run | not run | not run |
| sndr | model.sndr_db | at least 60 dB | not run | not run | not run | not run | not run |
| function_typ | step.vset_error_mv | at most 10 mV | 2.217 | not run | not run | not run | not run |
| function | step.vset_track_mv | at most 5 mV | 2.532 | 2.469 | 7.298 (miss) | 0.5977 | 12.32 (miss) |
| stability | ota_loop.phase_margin_deg | at least 60 deg | 72.12 | 70.2 | 75.24 | 67.19 | 68.88 |
| model_agreement | model.settle_error_pct | at most 15 % | not run | not run | not run | not run | not run |
| logic_bench | logic.failures | at most 0 | not run | not run | not run | not run | not run |
| logic_reset | logic.unknown_outputs | at most 0 | not run | not run | not run | not run | not run |
| slack_slow | flow.slack_slow_ns | at least 0 ns | not run | not run | not run | not run | not run |
| slack_fast | flow.slack_fast_ns | at least 0 ns | not run | not run | not run | not run | not run |
| routed | flow.route_violations | at most 0 | not run | not run | not run | not run | not run |
| crossover | driver.both_off_ns | at most 0 ns | 0 | 0 | 0 | 0 | 0 |
| atest_corners | atest.atest_error_pct | at most 0.2 % | 0.001279 | 0.00377 | 0.0196 | 0.0009346 | 0.05044 |
| filter_tau_unloaded | vset_filter.tau_unloaded_us | at least 0.3, at most 0.6 us | not run | not run | not run | not run | not run |
| filter_tau_loaded | vset_filter.tau_loaded_us | at least 0.3, at most 0.6 us | not run | not run | not run | not run | not run |
