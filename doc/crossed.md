# Crossed corners

The locked corners pair slow MOS with the low supply and fast MOS with the high one, and move the resistors and capacitors with the MOS. Here we run each block's shortest bench at the crossings that the specification's ranges allow (supply 1.08 to 1.32 V, -40 to 125 C), with the figures of the project's rows judged against those rows. As in the sign-off, unit_array is simulated from its extracted layout (capacitance only), and every other block from its schematic with estimated wire loads. There is no mismatch in these runs.

This file is written by scripts/crossed_table.py, which `make crossed` runs. The crossings and benches are in sweeps/crossed.toml, and the limits are those of the rows of the same name in signoff/ranked_vset.toml. The runs are kept in build/crossed/blocks and build/crossed/chain.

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
| ss_cold_1v32 | 0 | 0.001182 | 71.7 | 0.4576 | 0.5678 | 4.138 |
| ss_hot_1v32 | 0 | 0.01841 | 73.21 | 0.4716 | 0.5851 | 5.749 |
| ff_cold_1v08 | 0 | 0.002326 | 68.78 | 0.307 | 0.3973 | 3.947 |
| ff_hot_1v08 | 0 | 0.04411 | 70.68 | 0.3164 | 0.4094 | 5.425 |
| sf_cold | 0 | 0.001663 | 70.95 | 0.3786 | 0.4788 | 4.192 |
| sf_hot | 0 | 0.02066 | 72.29 | 0.3901 | 0.4934 | 5.617 |
| fs_cold | 0 | 0.001504 | 69.72 | 0.3786 | 0.4788 | 4.168 |
| fs_hot | 0 | 0.03001 | 71.28 | 0.3901 | 0.4934 | 5.607 |
| ss_cold_bcs | 0 | 0.003904 | 67.29 | 0.307 | 0.3973 | 5.545 |
| ss_hot_bcs | 0 | 0.01991 | 72.54 | 0.3164 | 0.4094 | 7.008 |
| ff_cold_wcs | 0 | 0.0007884 | 69.71 | 0.4576 | 0.5678 | 3.466 |
| ff_hot_wcs | 0 | 0.04972 | 71.73 | 0.4716 | 0.5851 | 4.892 |
| ss_cold_vddd_1v32 | 0 | 0.002792 | 72.03 | 0.4576 | 0.5678 | 4.138 |
| ss_hot_vddd_1v32 | 0 | 0.01863 | 73.61 | 0.4716 | 0.5851 | 5.749 |
| ff_cold_vddd_1v08 | 0 | 0.001256 | 68.27 | 0.307 | 0.3973 | 3.947 |
| ff_hot_vddd_1v08 | 0 | 0.04671 | 70.23 | 0.3164 | 0.4094 | 5.425 |

## Full chain

Benches ripple and psrr run at ss_cold_bcs and ff_cold_1v08 only, because each run costs several CPU-minutes. Ripple and supply rejection both pass through the OTA loops and the VSET filter, so the chain runs at the crossing with the least phase margin and, of the others, at the one with the shortest loaded filter time constant.

| crossing | ripple (at most 3 mV) | psrr (at least 30 dB) |
|---|---|---|
| ss_cold_bcs | 1.253 | 34.9 |
| ff_cold_1v08 | 1.611 | 34.1 |

## Misses

None.

## Failed runs

None.
