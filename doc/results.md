# Results over corners

Made by scripts/results_table.py from the values of `signoff run signoff/ranked_vset.toml`. Every figure is from the schematic, with the unit array extracted from its layout (capacitance only) in every bench that holds it. Rows with samples are the worst of 30 fixed-seed mismatch samples at tt. A blank cell is a corner at which the row is not judged. 'not run' marks a row whose bench is not built yet, which is on `signoff/pending`, or whose run gave no value at that corner.

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ripple | ripple.vset_ripple_mv | at most 3 mV | 1.62 | 1.243 | 1.256 | 2.197 | 2.046 |
| settle | step.settle_us | at most 20 us | 13.27 | 13.28 | 13.32 | 13.26 | 13.27 |
| psrr | psrr.psrr_db | at least 30 dB | 37.37 | 39.76 | 40.04 | 34.58 | 35.06 |
| unit_sigma | unit_match.unit_sigma_pct | at most 0.5 % | 0.293, 30 samples |  |  |  |  |
| atest | atest.atest_error_pct | at most 0.2 % | 0.003743, 30 samples |  |  |  |  |
| inl | levels.inl_mv | at most 2 mV | 0.4042 | 0.8671 | 1.084 | 0.1041 | 0.1724 |
| power | power.power_mw | at most 0.4 mW | 0.2186 |  |  |  |  |
| sndr | model.sndr_db | at least 60 dB | not run | not run | not run | not run | not run |
| function_typ | step.vset_error_mv | at most 10 mV | 1.784 |  |  |  |  |
| function | step.vset_track_mv | at most 5 mV | 0.3734 | 0.8641 | 1.298 | 1.118 | 0.8325 |
| stability | ota_loop.phase_margin_deg | at least 60 deg | 71.83 | 69.95 | 75.01 | 66.83 | 69.45 |
| model_agreement | model.settle_error_pct | at most 15 % | not run | not run | not run | not run | not run |
| logic_bench | logic.failures | at most 0 | not run |  |  |  |  |
| logic_reset | logic.unknown_outputs | at most 0 | not run |  |  |  |  |
| slack_slow | flow.slack_slow_ns | at least 0 ns | not run |  |  |  |  |
| slack_fast | flow.slack_fast_ns | at least 0 ns | not run |  |  |  |  |
| routed | flow.route_violations | at most 0 | not run |  |  |  |  |
| crossover | driver.both_off_ns | at most 0 ns | 0 | 0 | 0 | 0 | 0 |
| atest_corners | atest.atest_error_pct | at most 0.2 % | 0.001242 | 0.003767 | 0.01958 | 0.000842 | 0.04996 |
| filter_tau_unloaded | vset_filter.tau_unloaded_us | at least 0.3, at most 0.6 us | 0.3823 | 0.4576 | 0.4716 | 0.307 | 0.3164 |
| filter_tau_loaded | vset_filter.tau_loaded_us | at least 0.3, at most 0.6 us | 0.4835 | 0.5678 | 0.5851 | 0.3973 | 0.4094 |
| nonoverlap | clock.nonoverlap_min_ns | at least 2 ns | not run | not run | not run | not run | not run |
