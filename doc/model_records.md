# Behavioural model records

The behavioural model (the `model` package) runs the chain once a cycle: a second-order modulator with error feedback, NTF (1 - z^-1)^2 and a nine-level quantizer, the DWA pointer, the eight unit currents into rdac, the DAC node sampled in PH1, the discrete-time biquad with both OTAs' finite gain and what PH2 leaves undone of each move, and the VSET filter, which PH1 joins to OUT2 through OTA2's output resistance. kT/C noise is drawn for every switched branch in both phases, so the noise figures below are an estimate from those terms alone, not a noise simulation of the clocked circuit.

This file is written by scripts/model_records.py, which `make model-records` runs. The model's parameters come from the block simulations of one `signoff sim signoff/ranked_vset.toml model --corner tt` made by the same script (build/model_records/model/spec/model/tt/parameters.json), on the schematic with the extracted unit array. doc/model_spectrum.png, drawn by scripts/plot_model_spectrum.py from the same parameters, shows the in-band spectrum at -6 dBFS.

That run printed:

| figure | value |
|---|---|
| settle_us | 13.52 |
| model_settle_us | 13.52 |
| settle_error_pct | 0.02625 |
| sndr_db | 56.96 |
| biquad_q | 0.6928 |
| biquad_f0_khz | 98.83 |

## SNDR against input level

A sine near 3 kHz on an FFT bin, 2^16 cycles after 4096 cycles of lead-in, VSET once a cycle, in-band SNDR over 10 kHz from a Hann window with 3 bins left out above DC and 3 on each side of the tone. Level is relative to a full-scale swing of codes 0 to 8. The noise seed is 1.

| level (dBFS) | SNDR, units as simulated (dB) | SNDR, units of mismatch sample 17 (dB) |
|---|---|---|
| -60 | 3.1 | 3.1 |
| -40 | 23.0 | 23.0 |
| -20 | 43.0 | 43.0 |
| -10 | 53.0 | 53.0 |
| -6 | 57.0 | 57.0 |
| -3 | 60.0 | 60.0 |
| -1 | 62.0 | 62.0 |

## DWA tones

The DAC current (the sum of the selected unit currents) over 32768 cycles for constant inputs, through the modulator and the DWA pointer, Hann window. Each entry is the largest component above the DC bins in dB of the full-scale current, and its frequency. With equal units the current is the code times one unit, so only the modulator's own pattern shows. With unequal units DWA moves the mismatch to the pointer's rotation frequency, fs times the input over 8 (folded), which falls in band only for inputs near 0 or 8.

| input (levels) | units | largest in band | largest up to fs/2 |
|---|---|---|---|
| 0.02 | as simulated | -190.8 dB at 9.95 kHz | -46.1 dB at 620.00 kHz |
| 0.05 | as simulated | none above -200 dB | -38.4 dB at 299.99 kHz |
| 0.5 | as simulated | none above -200 dB | -21.1 dB at 500.00 kHz |
| 2 | as simulated | none above -200 dB | -175.1 dB at 500.00 kHz |
| 4 | as simulated | none above -200 dB | -166.1 dB at 1000.00 kHz |
| 4.5 | as simulated | none above -200 dB | -21.1 dB at 500.00 kHz |
| 7.95 | as simulated | none above -200 dB | -38.3 dB at 799.99 kHz |
| 7.98 | as simulated | -190.8 dB at 9.95 kHz | -46.1 dB at 620.00 kHz |
| 0.02 | of mismatch sample 17 | -104.0 dB at 5.00 kHz | -46.1 dB at 620.00 kHz |
| 0.05 | of mismatch sample 17 | none above -200 dB | -38.4 dB at 299.99 kHz |
| 0.5 | of mismatch sample 17 | none above -200 dB | -21.1 dB at 500.00 kHz |
| 2 | of mismatch sample 17 | none above -200 dB | -65.0 dB at 500.00 kHz |
| 4 | of mismatch sample 17 | none above -200 dB | -57.4 dB at 1000.00 kHz |
| 4.5 | of mismatch sample 17 | none above -200 dB | -21.1 dB at 500.00 kHz |
| 7.95 | of mismatch sample 17 | none above -200 dB | -38.3 dB at 799.99 kHz |
| 7.98 | of mismatch sample 17 | -104.0 dB at 5.00 kHz | -46.1 dB at 620.00 kHz |

A slow input, a -6 dB sine near 1 kHz, gives an in-band SNDR of the DAC current of 102.0 dB with the units as simulated and 101.4 dB with the units of mismatch sample 17.

Entries under -200 dB are the numerical floor of a pattern with no tone.

## Unit errors under mismatch

`signoff sim signoff/ranked_vset.toml unit_match --corner tt --samples 30` (runs in build/model_records/unit_match) gives each unit's current into rdac, one unit on at a time, on the extracted array. 30 of 30 samples ran. The worst sample, by the sigma of its eight units over their mean, is sample 17, and its currents are the ones used above.

| sample | sigma over mean (%) | largest unit error (%) |
|---|---|---|
| 1 | 0.177 | 0.282 |
| 2 | 0.232 | 0.395 |
| 3 | 0.117 | 0.178 |
| 4 | 0.193 | 0.263 |
| 5 | 0.104 | 0.193 |
| 6 | 0.098 | 0.201 |
| 7 | 0.292 | 0.585 |
| 8 | 0.194 | 0.324 |
| 9 | 0.211 | 0.313 |
| 10 | 0.195 | 0.356 |
| 11 | 0.076 | 0.093 |
| 12 | 0.184 | 0.236 |
| 13 | 0.266 | 0.445 |
| 14 | 0.244 | 0.440 |
| 15 | 0.184 | 0.327 |
| 16 | 0.260 | 0.411 |
| 17 | 0.293 | 0.524 |
| 18 | 0.175 | 0.282 |
| 19 | 0.218 | 0.386 |
| 20 | 0.144 | 0.206 |
| 21 | 0.180 | 0.304 |
| 22 | 0.237 | 0.399 |
| 23 | 0.239 | 0.438 |
| 24 | 0.168 | 0.213 |
| 25 | 0.175 | 0.333 |
| 26 | 0.284 | 0.442 |
| 27 | 0.236 | 0.356 |
| 28 | 0.087 | 0.155 |
| 29 | 0.149 | 0.276 |
| 30 | 0.206 | 0.340 |
