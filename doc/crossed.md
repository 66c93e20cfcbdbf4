# Crossed corners

The locked corners pair slow MOS with the low supply and fast MOS with the high one, and move the resistors and capacitors with the MOS. Here we run each block's shortest bench at the crossings that the specification's ranges allow (supply 1.08 to 1.32 V, -40 to 125 C), with the figures of the project's rows judged against those rows. As in the sign-off, unit_array is simulated from its extracted layout (capacitance only), and every other block from its schematic with estimated wire loads. There is no mismatch in these runs.

This file is written by scripts/crossed_table.py, which `make crossed` runs (on commit 8f551b4). The crossings and benches are in sweeps/crossed.toml, and the limits are those of the rows of the same name in signoff/ranked_vset.toml. The runs are kept in build/crossed/blocks and build/crossed/chain.

## Crossings

Each crossing moves one quantity away from a locked corner: the supply against the MOS, the resistors and capacitors against the MOS, or VDDD to the other end of its range from VDDA. The skewed MOS run at 1.2 V because a skew sets NMOS against PMOS, which the supply scales alike, and the supply ends are covered by the ss and ff crossings. Every crossing is run at both ends of the temperature range.

| crossing | MOS | VDDA (V) | VDDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_1v32 | ss | 1.32 | 1.32 | -40 | wcs |
| ss_hot_1v32 | ss | 1.32 | 1.32 | 125 | wcs |
| ff_cold_1v08 | ff | 1.08 | 1.08 | -40 | bcs |
| ff_hot_1v08 | ff | 1.08 | 1.08 | 125 | bcs |
| sf_cold | sf | 1.2 | 1.2 | -40 | typical |
| sf_hot | sf | 1.2 | 1.2 | 125 | typical |
| fs_cold | fs | 1.2 | 1.2 | -40 | typical |
| fs_hot | fs | 1.2 | 1.2 | 125 | typical |
| ss_cold_bcs | ss | 1.08 | 1.08 | -40 | bcs |
| ss_hot_bcs | ss | 1.08 | 1.08 | 125 | bcs |
| ff_cold_wcs | ff | 1.32 | 1.32 | -40 | wcs |
| ff_hot_wcs | ff | 1.32 | 1.32 | 125 | wcs |
| ss_cold_vddd_1v32 | ss | 1.08 | 1.32 | -40 | wcs |
| ss_hot_vddd_1v32 | ss | 1.08 | 1.32 | 125 | wcs |
| ff_cold_vddd_1v08 | ff | 1.32 | 1.08 | -40 | bcs |
| ff_hot_vddd_1v08 | ff | 1.32 | 1.08 | 125 | bcs |

## Block benches

Benches driver, atest, ota_loop, vset_filter and clock run at every crossing. '(miss)' marks a figure outside its limit, and 'run failed' a run that gave no figures.

| crossing | crossover (at most 0 ns) | atest_corners (at most 0.2 %) | stability (at least 60 deg) | filter_tau_unloaded (at least 0.3, at most 0.6 us) | filter_tau_loaded (at least 0.3, at most 0.6 us) | nonoverlap (at least 2 ns) |
|---|---|---|---|---|---|---|
| ss_cold_1v32 | 0 | 0.001173 | 64.66 | 0.4576 | 0.5679 | 4.085 |
| ss_hot_1v32 | 0 | 0.01841 | 65.27 | 0.4716 | 0.5852 | 5.691 |
| ff_cold_1v08 | 0 | 0.002335 | 61.97 | 0.3071 | 0.3974 | 3.981 |
| ff_hot_1v08 | 0 | 0.04412 | 62.1 | 0.3164 | 0.4094 | 5.373 |
| sf_cold | 0 | 0.001669 | 63.94 | 0.3786 | 0.4789 | 4.137 |
| sf_hot | 0 | 0.02067 | 64.38 | 0.3902 | 0.4934 | 5.565 |
| fs_cold | 0 | 0.001512 | 62.83 | 0.3786 | 0.4789 | 4.11 |
| fs_hot | 0 | 0.03002 | 63.06 | 0.3902 | 0.4934 | 5.549 |
| ss_cold_bcs | 0 | 0.00391 | 58.73 (miss) | 0.3071 | 0.3974 | 5.451 |
| ss_hot_bcs | 0 | 0.01992 | 64.3 | 0.3164 | 0.4094 | 6.914 |
| ff_cold_wcs | 0 | 0.0007948 | 63.05 | 0.4576 | 0.5679 | 3.492 |
| ff_hot_wcs | 0 | 0.04973 | 63.31 | 0.4716 | 0.5852 | 4.857 |
| ss_cold_vddd_1v32 | 0 | 0.002799 | 64.77 | 0.4576 | 0.5679 | 4.085 |
| ss_hot_vddd_1v32 | 0 | 0.01864 | 65.38 | 0.4716 | 0.5852 | 5.691 |
| ff_cold_vddd_1v08 | 0 | 0.001259 | 61.81 | 0.3071 | 0.3974 | 3.981 |
| ff_hot_vddd_1v08 | 0 | 0.04672 | 61.88 | 0.3164 | 0.4094 | 5.373 |

## Full chain

Benches ripple and psrr run at ss_cold_bcs and ff_cold_1v08 only, because each run costs several CPU-minutes. Ripple and supply rejection both pass through the OTA loops and the VSET filter, so the chain runs at the crossing with the least phase margin and, of the others, at the one with the shortest loaded filter time constant.

| crossing | ripple (at most 3 mV) | psrr (at least 30 dB) |
|---|---|---|
| ss_cold_bcs | 1.183 | 35.86 |
| ff_cold_1v08 | 1.67 | 34.28 |

## Misses

- stability at ss_cold_bcs: ota_loop.phase_margin_deg = 58.73, at least 60 deg

## Failed runs

None.
