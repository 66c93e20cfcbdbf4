# Design notes

Failures met while building the chain, with their cause and fix. Figures are from the schematic with estimated wire loads.

## Unit cell and latch driver

- **The first driver let the summed switch current dip below half a unit for 0.28 ns at tt.** Its 50 ps fall pushed about 22 uA through MSO's gate-drain capacitance into the DAC node, and the long pull-up beside the output coupled the other gate 0.2 to 0.36 V below ground, which pulled COM down. The long weak pull-up now sits on the VDDD side with a minimum device beside the output, and the pull-downs are 0.15/1.5 um for a turn-on edge near 1 ns. The lowest summed current is now 7.0 uA (ff_cold).
- **ATEST read 16.5% low at ss_cold.** Two 0.15 um NMOS in series with their source at 0.2 V could not carry 10 uA with the gate at 1.08 V, so the dump rose to 0.96 V and the cascode left saturation. The steering devices are now 0.6 um wide at minimum L and the dump sits at 0.31 V at ss_cold. The worst ATEST error over corners is now 0.05% (ff_hot, leakage of about 0.6 nA per off path).
- **In the static benches units 1 to 7 never switched on.** An `alter` that took its value from a vector lost it after the first `op`, because each `op` starts a new plot. The benches use a control-language variable instead.
- **A planted fault that makes the pull-downs as weak as the pull-ups is not caught.** Each pull-up is gated by the other output, so a gate can only rise once the other has fallen, whatever the strengths. both_off_ns stays 0 at every corner under that fault. The fault stays in the configuration as a listed miss, and a second fault that swaps the pull-up and pull-down sizes is caught at ss_cold (0.21 ns) and ff_cold (1.49 ns).

## Bias and OTA

- **The bias had a zero-current state at ss_cold.** The VBN branch was cascoded by VBPC while VBPC's sink came from VBN. The VBN and VBNC branches are now fed from VBP alone.
- **OTA gain was 53 dB with the fold sources in triode** and 33 dB at a 0.75 V output at ss_hot. The VBPCO diode left too little across the fold and cascode devices. It was resized and the fold and cascode devices widened.
- **OTA1's phase margin was 29 deg at ss_cold in ph1.** Its output carried only the 0.2 pF sampling branch and wire, so with a feedback factor near 0.95 its unity-gain frequency reached the fold and mirror poles. A 1 pF cap_cmim from OUT1 to VSS in sc_network brings the worst margin over corners to 67 deg.
- **The function row missed at 125 C** (VSET 12.3 mV from the DAC node plus 0.3 V at ff_hot, 7.3 mV at ss_hot). The folded cascode gave only 47 to 60 dB there, because each stacked device needs about 0.155 V at 125 C and the ends of OTA2's swing (0.29 V at level 0, 0.76 V at level 8 at ss_hot) leave about 0.3 V for two devices. The network multiplies the input error by about 2 for OTA2 and 4.5 for OTA1. A scratch run with both OTAs replaced by an ideal 80 dB amplifier gave 0.51 mV at ff_hot, which confirmed the cause. Attempts, in order: a gain-boost amplifier on the NMOS cascode alone (ss_hot still about 50 dB at 0.77 V); that plus a lower VBNC (worse); that plus 2 um input pair and fold sources and wider PMOS cascodes (52 dB at 0.77 V at ss_hot, margin down to 61 deg); boosts on both cascodes with no compensation (phase margin -6.5 deg at ff_cold, because the boost loops crossed over near the OTA's own 20 MHz); both boosts slowed to 1 to 2 MHz with 1 pF on the NMOS boost output and 2.4 pF on the PMOS one (margin 66.7 deg, but -1.25 mV offset at ff_hot from unequal drain voltages in the boost mirrors); and the final design, with a 4 um NMOS mirror in the NMOS boost and a self-cascode mirror in the PMOS boost. The OTA now gives at least 76 dB from 0.28 to 0.77 V at every corner, its systematic offset is under 0.2 mV, it draws 35 uA at tt, and the function row reads 0.58 mV at ff_hot and 1.10 mV at ss_hot.
- **The gain-boost loops were in no stability bench.** The wire from each boost amplifier to its cascode gate lay inside one leaf, so no bench could cut it without a source in the product. The OTA is now three leaves (ota_core, ota_boost_n, ota_boost_p) joined by the hand-written `ota`, with the same devices and sizes, and the loop bench's operating point at tt matched the flat cell on every node and branch current. ota_loop now opens all twelve loops in both phases. Each boost loop crosses 0 dB once, at 0.55 to 2.7 MHz, with 85.5 to 89.1 deg over the five corners, and stays in that range with the OTA output held at 0.28 V and at 0.77 V. OTA1's main loop in ph1 is still the worst loop (66.8 deg at ff_cold). No boost loop needed a change.
- **The loop-gain bench first showed a rising phase.** The two injection copies of the OTA shared unbypassed bias nodes. Each copy now has its own bias mirror and supplies.
- **IREF and VBP could not be one net with two port names** (xschem gives a net one name, so one port would float). A 10 kohm rppd joins them. It carries no DC current, so VBP equals the IREF voltage.

## Switched-capacitor network and clock

- **VSET sat 5.7 mV high with an ideal OTA.** The 2/4 um summing-node transmission gates injected a net PMOS charge of about 1.1 fC. They are now 1/1.3 um, sized so that the NMOS and PMOS channel charges cancel at tt, and 0.5/0.65 um on the second integrator.
- **Non-overlap was only 2.4 ns at ff_hot.** The NMOS edge of the delay inverter, which sets the gap, was three times faster than its PMOS edge. The delay inverters are now 0.3/3 um NMOS and 1/2 um PMOS, giving 5.3 ns.
- **A 100 kohm and 4 pF filter gives 0.70 us at ss_hot with 2 pF.** The rppd and the capacitor move 10% each over the corners. The filter is 51 kohm with 7.5 pF, which keeps 0.31 to 0.59 us over corners and loads.
- **CLK to PH2 takes 12 to 36 ns over the corners, not the 2 to 3 ns of the first timing plan.** The clock generator's non-overlap delays and buffers set it. The clock bench, loaded as in the chain, gives 12.3 ns at ff_cold and 36.4 ns at ss_hot. Nothing depends on the shorter figure, and the timing table in the README gives the measured one.
- **Non-overlap was in no bench.** The clock bench now loads clock_gen with the sc_network's switch gates, eight latch drivers and 19 inverters with the input of the logic's flip-flop clock pin, and the project's nonoverlap row holds the least of six gaps to 2 ns at every corner. Two of the gaps run from the last of one phase's four gate signals to the first of the other's, because a transmission gate conducts while either of its gates does. The least gap is 3.06 ns at ff_cold.
- **The nonoverlap row was voided in the whole sign-off run.** signoff refuses a row whose bench never uses the corner's vdd unless the row gives a reason, and the clock bench has no VDDA: clock_gen and the switch gates run on VDDD alone. `signoff sim` does not make that check, so the one-bench runs had passed. The row now carries the reason, and a configuration holding only the clock bench and that row passed it at the five corners.
- **The first clock run was voided.** The control language kept the braces of `t_{$edge}`, so the checks looked for vectors that did not exist. The bench uses `t_$edge`. The same run took 9 minutes with 19 full flip-flops on CLKL; inverters with the same clock-pin input devices and a 1.2 us run left every figure within 1 ps at tt.

- **The set-point misses under mismatch.** Over 30 fixed-seed samples at tt (`make mismatch`), VSET less the DAC node less 0.3 V has a sigma of 4.55 mV and a worst sample of -9.12 mV, so 6 of the 29 samples that ran miss the function row's 5 mV. A least-squares fit over the samples gives 4.39 times OTA1's input error plus 1.9 times OTA2's: OTA1 alone accounts for 3.8 mV of the sigma, OTA2 for 1.8 mV and capacitor and switch mismatch for 0.5 mV. The input pairs give about 0.9 mV of offset sigma each. To bring the worst of 30 under 5 mV the set-point sigma must fall by about 2.5 times, which needs about six times the input-pair area in both OTAs, or integrators that cancel their offset (correlated double sampling around OTA1 at least). Neither is built yet, and the item stands on signoff/pending with its figure. Sample 28 stopped with 'timestep too small' at 4.5 us (node vdda, 4 ns step ceiling) and is recorded as a failed run. The same sample ran through with a 3 ns and a 5 ns ceiling in scratch runs outside the sweep and gave 5.65 mV both times, a seventh miss; samples 2 and 14 moved by under 0.005 mV between 4 and 5 ns.

## OTA offset

The set-point spread comes from the offset of the OTAs, so we measured it on one OTA at a time. The ota_offset bench (sweeps/ota_offset.toml) holds both OTAs on one bias mirror, each in unity feedback at VCM with the biquad's output capacitance, and prints each output less VCM from an operating point. `signoff sim sweeps/ota_offset.toml ota_offset --corner tt --samples 30` takes under a minute.

- **The first cut had 0.98 and 0.71 mV of offset sigma** (0.85 mV over all 60 OTAs of the 30 samples). To find the source, scratch runs of the same deck kept mismatch on one group of devices at a time (mm_ok=0 on the others), over 50 seeds for the first cut and 30 for the attempts. The table gives each group's share. The kit's Pelgrom coefficients (3.9 mV um for NMOS and 2.2 mV um for PMOS thresholds, plus 2 nm of L) with the pairs' gm referred to the input's 290 uS account for the first three rows: the fold sources enter with gm 305 uS and the mirror with 94 uS. The PMOS boost row is not a threshold of the main path. Its own offset of about 6.6 mV (MB1/MB2 are 1 um2) sets FOLDR against FOLDL, and the fold sources' 10.5 uS of gds at 0.13 V of Vds turns that into current. Tail, cascodes, NMOS boost and bias mirror give under 0.03 mV each.

| group | first cut (mV) | attempt 1 (mV) | attempt 2 (mV) |
|---|---|---|---|
| input pair M1/M2 | 0.75 | 0.26 | 0.26 |
| fold sources M4/M5 | 0.39 | 0.14 | 0.14 |
| NMOS mirror M10/M11 | 0.41 | 0.22 | 0.28 |
| PMOS boost amplifier | 0.41 | 0.18 | 0.11 |
| whole OTA, 60 OTAs | 0.85 | 0.39 | 0.42 |

- **Attempt 1 left too little phase margin.** Its worst loop kept 60.6 deg at ff_cold, inside the stability row but under the 62 deg that we asked of each attempt. M1/M2 went to 180/3 um (540 um2), M4/M5 to 216/3 um, M10/M11 to 20/4 um and MB1/MB2 to 4/1 um, each at its old W/L except M4/M5: at 3 um they carried 17% more than the 1 um VBPO diode sets, so W was cut from 252 to 216 um to keep 16 uA. gm/Id moved by under 5%, and the gain at 0.28 and 0.77 V rose by 1 to 4 dB at tt and ss_hot. Offset sigma fell to 0.39 and 0.38 mV, but the worst phase margin was 60.6 deg at ff_cold (tt 63.2, ss_cold 65.6, ss_hot 65.2, ff_hot 63.0). Estimated from the capacitances of the operating point, the mirror's 0.84 pF of gate capacitance put its pole near 18 MHz (70 MHz before), and M4 at 3 um next to the edge of saturation adds 74 fF of gate-drain capacitance to the fold node, whose pole fell from about 280 to 115 MHz. The input pair's 1.2 pF of gate capacitance lowered OTA1's crossover in ph2 from 17 to 9 MHz, which was not enough to keep clear of those poles. The nominal set-point read 0.25 mV.
- **Attempt 2 met the margin but missed the psrr row, so the OTA stays as first cut.** The mirror went back to 16/3.2 um (51 um2), and the PMOS boost's pair (MB1/MB2, now 8/2 um) and the lower half of its mirror (MB8/MB9, now 2/8 um) were enlarged instead, which leaves the main signal path alone. Offset sigma is 0.44 and 0.40 mV. The worst phase margins are tt 66.3, ss_cold 68.8, ss_hot 68.1, ff_cold 63.7 and ff_hot 65.5 deg. The nominal set-point reads 0.35 mV. At ss_hot, where OTA2 crosses at 2.6 MHz, it reads -0.57 mV against -0.88 mV for the first cut (scratch runs of the same bench at that corner). The gain from 0.28 to 0.77 V stays at 79 dB or more at every corner (ff_hot 79.7 and 86.6 dB at the two ends).
- **Attempt 3 missed the nominal set-point.** With M1/M2 at 180/4.8 um (864 um2, gm/Id 26) and M10/M11 at 19/3.8 um (72 um2), offset sigma was 0.40 and 0.36 mV and the margins held (tt 66.8, ss_cold 66.5, ss_hot 67.5, ff_cold 65.1, ff_hot 66.1 deg). The nominal set-point read 1.12 mV with a drift of -1.76 mV between the last two windows, so VSET was still approaching at 24 us. The input pair's gate capacitance on OTA2's summing node had cut its crossover in ph2 from 9.0 MHz in the first cut to 2.2 MHz at tt and 1.2 MHz at ff_hot, down at the boost loops' own 0.55 to 2.7 MHz.
- **The set-point window reads slightly high on attempt 2.** Attempts 1 and 2 both drift by -0.62 mV between 16 to 20 and 20 to 24 us, against about +0.2 mV on the first cut. A 40 us scratch run of attempt 2 without mismatch settled at 0.24 mV (0.35 mV at 20 to 24 us, 0.21 to 0.25 mV in every window from 24 to 40 us), so the set-point bench now reads about 0.1 mV high rather than 0.02 mV.
- **Sizing stops near 0.4 mV per OTA.** Each pair trades its offset against a pole at the current and gm/Id that the swing needs: the input pair against OTA2's crossover and the settling of VSET, the fold sources against the fold node, and the mirror against the mirror pole in OTA1's loop. The PMOS boost is the one cheap term. The 0.35 mV that keeps the worst of 30 samples under 5 mV with margin needs offset cancellation around OTA1 (correlated double sampling) or a loop that allows a larger mirror.

Predicted from the 30 offset samples of attempt 2 and the fitted gains (4.39 times OTA1's offset plus 1.9 times OTA2's, less 0.47 mV), the set-point sigma is 1.95 mV (2.0 mV with the 0.51 mV of capacitor and switch mismatch), and the worst of those 30 draws is -3.76 mV. The same prediction from the first cut's offset samples gives a sigma of 4.63 mV and a worst of -8.89 mV, against 4.55 and -9.12 mV on the set-point bench. The set-point draws are not the same as the offset bench's, and the worst of 30 fresh draws is typically 2.3 sigma, or about 4.7 mV. One draw of 30 in three would still have a sample over 5 mV, so the function row is not yet assured.

The set-point bench itself ran the first 10 of the 30 samples on attempt 2 (`signoff sim sweeps/mismatch.toml setpoint --corner tt --samples 10 -j 2`, about 9 minutes a pair of samples). Every sample meets the function row, the worst being 3.31 mV, with a sigma of 1.71 mV over the ten. On the first cut four of the same samples missed and their sigma was 4.90 mV. The samples use the same seeds as the first cut's. Samples 11 to 30 have not been run, and `make mismatch` has not been rerun, so the figures of the Set-point under mismatch document are still the first cut's.

| sample | first cut (mV) | attempt 2 (mV) | attempt 2, OTA1 input (mV) | attempt 2, OTA2 input (mV) |
|---|---|---|---|---|
| 1 | -0.907 | -2.046 | -0.337 | 0.166 |
| 2 | 6.611 (miss) | 1.431 | 0.708 | -0.524 |
| 3 | 3.611 | -0.765 | -0.249 | 0.136 |
| 4 | -1.539 | -0.733 | -0.337 | 0.093 |
| 5 | -7.858 (miss) | -0.184 | -0.402 | 0.281 |
| 6 | -0.357 | 0.941 | 0.298 | -0.194 |
| 7 | 0.568 | 3.310 | 0.413 | 0.499 |
| 8 | 0.649 | -0.844 | 0.103 | -0.331 |
| 9 | 7.284 (miss) | 2.840 | 0.550 | -0.079 |
| 10 | -6.396 (miss) | 0.098 | 0.179 | -0.056 |

Every sample of attempt 2 drifts by -0.59 to -0.63 mV between the last two windows, as the nominal run does. The first cut's fit predicts these ten samples with a residual of 0.67 mV sigma and a mean of +0.47 mV, which is the shift of the nominal set-point.

Before landing, attempt 2 was run on two full-chain benches at ff_cold, the corner of least PSRR, with `signoff sim signoff/ranked_vset.toml psrr --corner ff_cold` and the same for ripple (schematic with the extracted array). Ripple read 2.12 mV against 2.20 mV on the first cut, but psrr fell to 25.95 dB (2.52 mV at 1.5 MHz and 1.51 mV at the 0.5 MHz alias on VSET) against 34.58 dB on the first cut and the row's 30 dB. The cause was not traced in the time left. The enlarged fold sources and the PMOS boost both set how the fold nodes follow VDDA, so either may carry the supply into OUT2. Attempt 2 was therefore not landed, and the OTA keeps the first cut's sizes. The offset bench and these records stay. With three attempts recorded and each missing a row, the set-point under mismatch stays open on signoff/pending. Sizing alone reaches about 0.4 mV per OTA at best and then trades against stability, settling or supply rejection, so the fix that remains is offset cancellation around OTA1 (correlated double sampling), which changes the architecture and needs its own review.

### OTA2 on its own sizes

OTA1 samples its offset away (correlated double sampling), so its offset no longer reaches VSET and it keeps the first cut. OTA2 drives VSET through the RC in both phases and is never reset, so we sized it alone. The sizes that differ are cell parameters of ota_core and ota_boost_p, whose templates hold the first cut. The `ota2` wrapper in netlist/ota.spice sets them from the `ota2_*` parameters, and the biquad, the offset bench, ota_loop and the model's OTA deck all take OTA2 from there.

- **Attempt 2 lost its PSRR through the input pair's gate-drain capacitance.** The fold nodes follow VDDA one to one (0.99 V/V at 1.5 MHz), because M4, M5 and the cascode bias VBPCO all hang from VDDA. M2's gate-drain capacitance carries that swing onto SUM2, and since SUM2 is the virtual ground of a capacitive integrator, the charge ends up on CI2 and so on OUT2. The 180/3 um pair has 71 fF there against 25 fF for the 60/1 um pair. The figures that show it:
  - The full chain at ff_cold with attempt 2 on OTA2 alone (OTA1 first cut) gave 25.96 dB (2.52 mV at 1.5 MHz, 0.60 mV at the 0.5 MHz alias), so OTA2 carries the whole 1.5 MHz loss.
  - A scratch AC deck of the biquad held in each phase at ff_cold, 1 V on VDDA, reads VSET at -34.6 dB for the first cut and -25.9 dB for attempt 2, the same as the full-chain psrr (34.58 and 25.96 dB). Changing one group at a time, only the input pair moves it. Fold sources, mirror, boost pair and boost mirror each move it by under 0.05 dB, and attempt 2 on OTA1 alone leaves it at -34.6 dB.
  - The gate current into OTA2's INN is 0.24 uA/V (first cut) and 0.65 uA/V (attempt 2) at 1.5 MHz. Over CI2 that is 54 and 147 mV/V, against 55 and 150 mV/V on OUT2.
  - 10 fF added from SUM2 to FOLDR on the first cut raises OUT2 by 22 mV/V, while 0.5 to 2 pF from SUM2 to ground lowers it, so the smaller feedback factor is not the path. OTA2 alone in unity gain passes only 0.7 mV/V (first cut) and 2.2 mV/V (attempt 2).
- **The supply coupling follows the pair's width, and its crossover follows its gate capacitance.** The offset wants area, psrr wants a narrow pair and OTA2's crossover wants little gate capacitance on SUM2. We kept the pair at 54 um and took the area from L (54/6 um, 324 um2), and raised OTA2's tail to 40 uA to win back gm. Fold sources, mirror and PMOS boost then take the rest of the offset, since OTA2's loop has margin to spare and OTA1's mirror pole no longer constrains them.
- **The lv PMOS model loses current in wide fingers.** At L = 3 um and the fold bias, the current per um of width falls by 15% at 20 um fingers and by 58% at 27 um, where a finger carries no more than a 12 um one. The NMOS model does not do this. With attempt 2's fold sources in 8 fingers of 27 um, OTA2 latched in the offset bench with its fold nodes near ground (-400 mV out). The design notes never gave attempt 2's finger counts. We used 12 um fingers (216/3 um in 18 fingers carries 16.7 uA), which reproduce its 0.40 mV, and keep every PMOS finger at 12 um or less.

| device | first cut (um) | OTA2 (um) | why |
|---|---|---|---|
| M1/M2 input pair | 60/1, 6 fingers | 54/6, 6 fingers | area for the offset at a width that keeps the supply off SUM2 |
| M3 tail | 20/2, 8 fingers | 40/2, 16 fingers | 40 uA for the gm that the long pair costs |
| M4/M5 fold sources | 84/1, 7 fingers | 456/4, 38 fingers | 27 uA at a low gm against the pair's |
| M10/M11 NMOS mirror | 10/2 | 30/8, 3 fingers | low gm and large area |
| MB1/MB2 boost pair | 2/0.5 | 16/2, 2 fingers | the boost's offset sets FOLDR against FOLDL |
| MB4/MB5 boost sources | 6/1 | 11/2 | the same 1.25 uA at four times the area |
| MB8/MB9 boost mirror, lower half | 1/4 | 2/8 | as attempt 2 |

With mismatch on one group at a time (scratch runs of the offset deck over its 30 seeds, mm_ok=0 elsewhere) the input pair gives 0.33 mV, the fold sources 0.14, the mirror 0.11 and the PMOS boost 0.08, or 0.39 mV together. Within the boost, MB4/MB5 were the largest term before they grew. The whole OTA2 reads 0.374 mV on the bench.

| figure | first cut | OTA2 |
|---|---|---|
| offset sigma, tt, 30 samples | 0.71 mV | 0.374 mV |
| psrr, ff_cold | 34.58 dB | 32.48 dB (1.19 mV at 1.5 MHz, 0.42 mV at 0.5 MHz) |
| OTA2's ph2 crossover, tt / ss_hot / ff_hot | 8.95 MHz at tt | 3.13 / 2.15 / 2.06 MHz |
| worst margin of OTA2's six loops | | 74.8 deg (ss_cold, ph1) |
| gain at 0.28 and 0.77 V out, worst corner | 76.5 dB (ss_hot, 0.28 V) | 78.6 dB (ff_hot, 0.28 V) |
| supply current with the bias mirror, tt | 62.3 uA | 82.4 uA |
| ripple, ff_cold | 2.147 mV (results.md) | 2.177 mV |
| function row (step bench), tt / ss_hot | 0.354 / 1.362 mV (results.md) | 1.55 / 2.41 mV |
| set-point at level 4, tt, 20 to 24 us | 0.13 mV | 0.71 mV (40 us run) |

The worst loop at every corner is still OTA1's in ph1 and reads as before: tt 71.85, ss_cold 69.96, ss_hot 75.01, ff_cold 66.84 and ff_hot 69.43 deg. OTA2's gain ranges from 78.6 to 104.2 dB over the corners at the two ends of the swing (a scratch deck of one OTA with its own bias mirror and 2.3 pF, feedback closed at DC only). The supply currents come from an operating point of the same deck.

- **The slower OTA2 costs set-point accuracy, and this is not settled.** The step bench reads the function row at 1.55 mV at tt and 2.41 mV at ss_hot, against 0.354 and 1.362 mV for the first cut in doc/results.md, and settle_us reads 13.52 us (tt) and 13.79 us (ss_hot) against 13.27 and 13.35 us. The error is largest at level 0 (+1.55 mV at tt) and changes sign at level 8 (-0.5 to -0.7 mV), so it is mostly a gain error. At level 4 a 40 us scratch run of the set-point deck (the bench's deck with the run lengthened and VSET written out) reads 1.09 mV at 16 to 20 us and then 0.71, 0.67, 0.69, 0.69 and 0.68 mV in the 4 us windows to 40 us, against 0.13 mV on the first cut. VSET has settled by about 24 us, so this is a shift and not slow settling. OTA2's input error in that run is 0.098 mV against 0.081 mV, which accounts for only 0.03 mV. We estimate that the rest comes from the sampling kick on OUT2. CFB joins OUT2 at the start of each ph2 and steps it in proportion to the distance of OUT2 from VCM (about 8 mV at level 4), and VSET averages the recovery. With the ph2 time constant up from 18 to 51 ns, that comes to about 0.5 mV over a 500 ns cycle. No run has separated this term. Against the set-point budget of the architecture, +1.2 mV at level 0 is more than the whole systematic line, so the worst of 30 samples will come close to the function row's 5 mV again.
- **Sizing alone does not reach a faster OTA2.** A shorter pair (54/4.5 um) reads 0.421 mV and crosses at 4.13 MHz at tt. A 60 uA tail reads 0.375 mV and crosses at 3.65 MHz. Doubling the crossover would need half the gate capacitance on SUM2 at the same offset, and a wider pair brings the supply back. An input pair whose drains do not see the fold nodes (a cascoded pair) would lift the width limit. It changes the topology and was not tried.
- **The power bench stopped at tt with this OTA2, before the first integrator had its double sampling.** ngspice gives 'timestep too small' at 2.26848 us, between the fall of PH1 and the rise of PH2, at exactly that time with a 3, 4 and 5 ns step ceiling (node vdda). A scratch run of the same deck to 2.2686 us, whose step ceiling came out near 1.4 ns, passed that point, and OTA2's nodes are steady there. The first cut passes the same bench (0.219 mW). The fixed time suggests a source breakpoint or a model edge that the new sizes reach, rather than the placement of time points, but the cause has not been found. From an operating point, OTA2 draws 20 uA more than the first cut at tt, about 24 uW. With the double-sampling first integrator and this OTA2 together (commit f569495) the power bench runs through at tt and reads 0.247 mW (`signoff sim signoff/ranked_vset.toml power`), against 0.219 mW for the first cut, so the stop was not traced further.

The figures came from these commands (scratch decks and runs in /tmp, outside the repository):

    make netlists
    signoff sim sweeps/ota_offset.toml ota_offset --corner tt --samples 30 -j 1
    signoff sim signoff/ranked_vset.toml ota_loop --corner CORNER -j 1     # the five corners
    signoff sim signoff/ranked_vset.toml psrr --corner ff_cold -j 1
    signoff sim signoff/ranked_vset.toml step --corner tt -j 1              # and ss_hot
    signoff sim signoff/ranked_vset.toml power --corner tt -j 1
    signoff sim signoff/ranked_vset.toml ripple --corner ff_cold -j 1
    signoff sim sweeps/mismatch.toml setpoint --corner tt -j 1             # first cut, and the 40 us scratch deck

## Offset cancellation around OTA1

The first integrator now samples against OTA1's own offset. The bottom plates of CIN, CFB, CD and COFF sit on the island B1, which two transmission gates join to SUM1 in both phases (MNB1U/MPB1U on PH1E, MNB1S/MPB1S on PH2E). In ph1 OTA1's output OA1 is switched onto SUM1 (MNUG/MPUG on PH1E), so SUM1 sits at VCM plus the offset while every branch takes its sample, and OUT1 floats. In ph2 OA1 is switched onto OUT1 (MNO1/MPO1 on PH2E). Both B1 gates and both OA1 gates open on the early phase, before any top plate moves, so the top-plate charges stay on B1.

- **CC's share of the floating OUT1.** OUT1 keeps 0.896 of its distance from VCM when CC joins it in ph1, so with CD at 400 fF the poles would sit at Q 0.54. CD is now 285 fF, which puts the pole radius back at 0.80 with the share. The model carries the share, and model_biquad gives Q 0.693 to 0.701 and f0 96.1 to 98.7 kHz over the five corners (runs of `signoff sim signoff/ranked_vset.toml model_biquad` on commit 6b90253 of the model).
- **The loop bench's operating point failed with OA1 switched.** The first Newton run of the 24 copies ended in a singular matrix and every fallback failed, then the run fell to a transient operating point for minutes, though each copy alone solved at once. `.option noopiter` sends the deck straight to gmin stepping, which solves it at every corner.
- **OTA1's unity-gain loop had 43.9 deg at ss_cold.** With a 2/2.6 um gate it crossed at 55 MHz, because in ph1 the OTA sees only SUM1's 1.35 pF and its gm is highest cold. A 5/3.9 um gate gave 51.7 deg, so the switch resistance was not the cause. A 500 fF cap_cmim from SUM1 to VSS (CS1) brings the crossover to 34 MHz and the worst loop of the bench to 66.7 deg (ss_cold). CS1 holds the same voltage in both phases, so it moves no charge and leaves the transfer function alone, and the model counts it on SUM1.
- **The gate charge on SUM1 followed VDDD.** Sized so that its NMOS and PMOS charges cancel at tt, the unity-gain gate still left 11.7 mV at ff_hot against 4.0 mV at tt and 1.3 mV at ss_cold (set-point bench at level 4). The PMOS gate swings from 0 V against a node held at 0.6 V, so its charge does not follow VDDD, while the NMOS gate swings to VDDD. Halving the gate cut the ff_hot figure from 11.2 to 3.3 mV, and halving the OA1-OUT1 gate moved it by 0.6 mV, which located it. Half-size dummies on SUM1 (and on OUT1 for the OA1-OUT1 gate), driven by the opposite phase, take back each half's charge, and the spread over the three corners fell to 1.35 mV. COFF then went from 100.2 to 101.4 fF (8.17 um) to take up the 0.8 fC left at tt.
- **The systematic line misses its 1 mV.** With OTA2 still the first cut, the set-point bench without mismatch gave -1.70 to +1.13 mV over the five corners and levels 0, 4 and 8 (scratch sweep of the same configuration). The spread follows temperature, cold above hot by about 2 mV at the same VDDD. The second integrator's gates (halved: 0.12 mV at ss_hot, none at ss_cold) and the dummies (removed: 4.63 mV cold and 4.87 mV hot) do not carry it, and doubling the PMOS dummy moved hot against cold by only 1.1 mV for a 9.5 mV shift of the level. We have not found the source. With OTA2 on its own sizes (section OTA offset) `make systematic` gives -2.35 to +3.52 mV (doc/systematic.md, commit f569495). At ff_hot VSET still moves by 1.1 to 1.8 mV between the last two 4 us windows, so the 24 us bench does not settle there, and the figure at level 0 is an upper bound rather than a settled value. The item is on signoff/pending.
- **VSET overshoots at power-up with VDDD first.** In the sequencing run with VDDD up 6 us before VDDA (`make sequence` on commit f569495), VSET rises to 0.895 V before it settles at 0.699 V, against 0.722 V for the first cut. The VDDA ramp leaves the first integrator far from rest while the clock already runs, and a floating OUT1 no longer has OTA1 on it in ph1. With VDDA first the peak is 0.710 V. Nothing limits it yet, and the datasheet says so.
- **The ripple deck stopped at ss_cold in the whole sign-off run.** The .ci/run of commit a40f739 ended in 'timestep too small' at 11.01 us in the ripple deck at ss_cold, and copies of the deck stopped the same way at 4.51 us with a 3 ns step ceiling, at 6.01 us with abstol 1e-11 and at 1.51 us with the first-cut OTA2, each about 11.5 ns after a rising CLK edge, where PH1E falls and OTA1 leaves its unity-gain loop. Every other deck passed at every corner. The deck passed with a 5 ns ceiling (vset_ripple_mv 1.451 mV), with 200 fF more on OA1 (1.349 mV) and at reltol 1e-4 (1.489 mV). The ripple deck now runs at reltol 1e-4, which tightens its solution, and the other decks are unchanged.

## Systematic set-point over corners and levels

Without mismatch the set-point bench read -2.35 to +3.52 mV over the five corners and levels 0, 4 and 8 on the landed network of commit 1808a5c, against the set-point budget's 1 mV. We split it into a part that follows the corner at level 4 and a part that follows the level.

**Which gate carries the temperature part.** Each group of gates was halved on its own, dummies with it, in scratch copies of sc_network, and the set-point bench run at level 4 at both temperatures of each supply (`signoff sim` of copies of sweeps/systematic.toml, runs in /tmp/p2/gates, windows at 20 to 24 us, so ff_hot still drifts by -1.4 mV). Halving a group removes about half of its part, so the part of each group is about twice the change.

| group halved | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- |
| none | 0.684 | -1.072 | 1.639 | 2.519 |
| OTA1 unity-gain gate (OA1 to SUM1) and its dummies | 2.596 | 1.766 | 2.930 | 3.965 |
| OTA1 output gate (OA1 to OUT1) and its dummies | 0.415 | -1.652 | 0.795 | 1.607 |
| B1 gate in ph1 | 1.280 | -0.236 | 0.680 | 1.912 |
| B1 gate in ph2 | 0.081 | -1.858 | 2.659 | 3.487 |
| both B2 gates | 0.716 | -0.951 | 1.093 | 2.343 |
| every top-plate switch | 0.845 | -0.728 | 2.049 | 2.715 |

- The unity-gain gate and its dummies carry -3.8 mV at ss_cold and -5.7 mV at ss_hot, and -2.6 and -2.9 mV at the 1.32 V corners. That is the temperature part. When the gate opens on PH1E, the share of its channel charge that stays on SUM1 depends on how much OTA1 takes back through the closing gate, and OTA1 is slower hot. The half-size dummies take back exactly half, so the remainder follows OTA1's speed.
- The two B1 gates cancel each other to within 0.7 mV. Both ends of the ph1 gate land on the floating SUM1 and B1 when it opens, and the ph2 gate takes the same charge from them when it closes, so neither gate's split matters.
- The output gate carries +0.5 to +1.8 mV, rising with VDDD, and the B2 gates and the top plates carry a few tenths.
- Each dummy of the unity-gain gate was also made 1.5 times larger on its own. The NMOS dummy moved the set-point by -7.3 and -8.3 mV at ss_cold and ss_hot and by -16.9 and -17.9 mV at ff_cold and ff_hot, and the PMOS dummy by +4.8, +5.3, +7.8 and +8.5 mV. The NMOS part follows VDDD, the PMOS part does not.
- Junction leakage is a second, smaller temperature term. An operating point of the network at ff_hot gives 1.16 nA from the switches' junctions into SUM1 and 1.0 nA into OUT1 (0.6 pA and 0.7 pA at ss_cold), mostly from the PMOS drains in their n-wells at VDDD. A bench current of 100 pA into SUM1 moved the set-point by -0.13 mV at ff_hot and into OUT1 by +0.08 mV, so leakage accounts for about -0.7 mV at ff_hot and less at ss_hot.

**What follows the level.** At ss_hot the set-point falls by 2.6 mV from level 0 to level 8. A scratch copy of the bench that saves OUT2 and the DAC node (ss_hot, levels 0 and 8) separates three terms:

| at ss_hot | level 0 | level 8 |
| --- | --- | --- |
| OUT2 at the end of ph2, less the sampled DAC node, less 0.3 V | -0.72 | -0.61 |
| OUT2's mean less its value at the end of ph2 | +2.38 | -1.36 |
| the DAC node's mean less its sampled value | +1.53 | +0.40 |

- The loop holds OUT2 at the end of ph2, where CFB samples it, within 0.1 mV of the same offset at both levels.
- VSET is OUT2's mean through the RC, and OUT2 carries the kick of CFB's top plate, precharged to VCM, at the start of each ph2. It recovers in about 150 ns at ss_hot, because OTA2's ph2 loop crosses at only 3.8 MHz (ss_cold) with its large input pair on SUM2. The kick pulls OUT2 towards VCM, so its mean lies above the held value at level 0 and below it at level 8, about 0.85% of OUT2's distance from VCM at ss_hot.
- The DAC node's mean carries the charge that CIN brings back from VCM each cycle, CIN (VCM less the node) times fs times rdac, about 1.2 mV at level 0 and 0.4 mV at level 8. The biquad samples the settled node, so this is a term of the bench's reference rather than of VSET. The bench and the function rows keep the node's mean as the reference.
- A scratch copy with OTA2's tail at 80 uA and its fold sources scaled to match (power about 0.05 mW more) cut OUT2's mean offset at ss_hot from +2.37 to +1.87 mV at level 0 and from -1.37 to -1.13 mV at level 8. Its recovery is not set by the tail current alone, so this was not taken.

**Attempt 1: a smaller unity-gain gate.** The gate went from 5/3.47 um to 2.5/1.735 um with its dummies. The worst loop of the stability bench is then 62.9 deg at ss_cold (OTA1 in ph1, 66.7 deg before) and 73.8 to 81.7 deg at the other corners (`signoff sim signoff/ranked_vset.toml ota_loop` at the five corners). The NMOS dummy is 0.56 of the NMOS gate (1.4 um) rather than half, which moves the 1.32 V corners down against the 1.08 V ones by about 1.2 mV, and COFF went from 8.17 to 8.155 um, which takes about 1.2 mV off every point (a 0.04 um longer side moved tt by 1.47 mV). At 20 to 24 us the scratch runs read 0.91 mV at tt, 1.70 and 0.80 mV at ss_cold and ss_hot, and 0.95 and 1.84 mV at ff_cold and ff_hot at level 4, before the COFF step.

With the later windows of the set-point bench (32 to 36 us, drift under 0.02 mV at every point), `make systematic` on commit 53e8a99 reads -1.66 to +1.55 mV over the five corners and levels 0, 4 and 8 (doc/systematic.md), against -2.35 to +3.52 mV before. Level 4 lies within -0.43 to +0.60 mV at every corner. Three of the fifteen points miss the 1 mV line: level 0 at ss_cold (1.10 mV) and ff_hot (1.55 mV), and level 8 at ss_hot (-1.66 mV). What is left is mostly the level term, OUT2's kick seen through the RC, which no gate size changes.

The whole `.ci/run` of commit 906fd8f (clean clone, 40 minutes, 273 CPU-minutes) then failed on two benches, both numerical:

- **The step deck stopped at ss_cold** with 'timestep too small' at 10.26 us, where PH1 rises one cycle after the step and the latches, the units and the sampling branch move together. Copies of the deck with a 5 ns step ceiling ran through at ss_cold, tt and ss_hot (`signoff sim` of a scratch configuration) and moved settle_us by 0.0001 us and vset_track_mv by 0.012 mV at most at tt and ss_hot, against a tenth of the margins of 0.65 us and 0.26 mV. The deck now runs on 5 ns, which is also cheaper. At ff_cold and ff_hot it ran through as well (vset_track_mv 0.682 and 1.694 mV, against 0.628 and 1.712 mV on 4 ns).
- **The model's OTA deck failed at ff_hot.** Its operating point met a singular matrix at an internal node of the filter's rppd on the first Newton try, and dynamic gmin stepping then solved it, but the model takes any 'singular matrix' line as a failed run. The deck now starts with gmin stepping (`.option noopiter`), like the static decks of the array. model_biquad then ran at the five corners, with the same figures at tt as before.

**Under mismatch at the worst point.** `make mismatch` now runs the 30 fixed-seed samples at tt and level 4 and at the point of the largest systematic error that the runs of `make systematic` give, ss_hot and level 8 on this network (doc/mismatch.md). Every sample meets the function row's 5 mV at both. The worst is -3.31 mV at tt (sigma 0.82 mV) and -3.78 mV at ss_hot (mean -1.97 mV, sigma 0.67 mV). The mean at ss_hot lies 0.31 mV below the systematic figure there, as the tt mean lies 0.46 mV below its own.

**Attempt 2: VSET joined to OUT2 only in ph1.** The next step had to take the kick out of VSET rather than the gate charge out of SUM1. A transmission gate in sc_network (MNOS 1/0.3 um on PH1, MPOS 2/0.3 um on PH1B) now joins OUT2 to the filter, so VSET follows OUT2 only while it holds the value that CFB took at the end of ph2, and the filter holds in ph2. The model counts the gate's resistance in the RC and holds VSET outside PH1, and the filter's effective time constant at 2 MHz about doubles.

- In a scratch copy at ss_hot (runs in /tmp/p2/hold, windows at 20 to 24 us) VSET less the sampled DAC node less 0.3 V was -0.04 mV at level 0 and -0.12 mV at level 8, against +1.76 and -1.94 mV without the gate.
- The bench takes the node's mean, which carries CIN's pumped charge, so the level term now has the other sign. The set-point rises from level 0 to level 8 by 0.95 to 1.25 mV at every corner.
- The first run of the landed gate failed at ff_hot. VSET's hold switch for the start-up interval (below) was one sg13_lv_nmos of 1/1 um, and at ff_hot it drew 30.9 nA from VSET at 0.7 V with its gate at 0 V (8.5 nA for 0.3/3 um). The RC passes current only in ph1, so VSET moved by about -4.5 mV (-2.96, -3.80 and -4.21 mV at levels 0, 4 and 8), and by about -0.35 mV at ss_hot. The switch is now two NMOS of 1/0.5 um in series, with a 0.5/0.3 um PMOS that lifts their middle node to VDDD while HOLD is low, so the upper gate sits below its source. That pair draws 1.9 pA at ff_hot (0.5 pA at ss_hot) in an operating point of the same devices, and the set-point at ff_hot came back to +0.28 and +0.08 mV at levels 0 and 8.
- With COFF at 8.155 um the fifteen points then read -1.66 mV (ss_hot, level 0) to +0.74 mV (ss_cold, level 8) (`signoff sim sweeps/systematic.toml setpoint --at level=0,4,8`, runs in /tmp/s21/sys1 and /tmp/s21/sp_ffhot_*, /tmp/s21/sp_sshot_0b), a spread of 2.4 mV. COFF is now 8.161 um, which moves every point by about +0.46 mV.
- The model's OTA deck then stopped with a transient operating point, because the RC floats in ph2 with the gate open. It now takes OUT2's DC level through 1 GH.

**Attempt 2, result.** `make systematic` on commit 82e1060 reads -1.21 mV (ss_hot, level 0) to +1.19 mV (ss_cold, level 8) over the fifteen points, with every drift under 0.04 mV (doc/systematic.md), against -1.66 to +1.55 mV for attempt 1. Two points miss the 1 mV line. At every corner the set-point now rises from level 0 to level 8, by 0.9 to 1.25 mV at the 1.08 V corners and tt and by 0.2 mV at ff_hot, which is close to what CIN's pumped charge puts on the bench's reference. The rest is the temperature part at 1.08 V (ss_cold against ss_hot, about 1.2 mV), which the unity-gain gate still carries. The psrr deck at ff_cold reads 35.33 dB and the ripple deck at ff_cold 2.19 mV (`signoff sim signoff/ranked_vset.toml psrr` and `ripple --corner ff_cold`, runs in /tmp/s21), against 32.89 dB and 2.365 mV before the gate.

**Margins at the crossings.** `make crossed` on commit 7908ee8 (doc/crossed.md) was the first run of the crossings since the set-point revision. Against the run of commit ac92bda:

- psrr reads 35.97 dB at ss_cold_bcs and 34.37 dB at ff_cold_1v08, against 34.9 and 34.1 dB, and ripple 1.20 and 1.66 mV, against 1.25 and 1.61 mV. With the locked corners (35.33 dB at ff_cold in the psrr deck) the supply rejection is back above 34 dB wherever it was run, because the PH1 tap keeps the 1.5 MHz kick on OUT2 out of VSET.
- The stability bench misses at ss_cold_bcs with 58.73 deg, OTA1's unity-gain loop in ph1, against 67.29 deg before. The smaller unity-gain gate of attempt 1 adds its resistance to that loop, and the best-case capacitors leave less load to dominate it. At the locked corners the same loop reads 62.9 deg at ss_cold and 73.8 deg or more elsewhere.
- OTA2's ph2 loop lost margin to the PH1 tap, which leaves the RC off OTA2 in ph2: 61.41 deg at ff_cold, 61.74 at ff_hot, 63.94 at tt and 65.89 at ss_hot (`signoff sim signoff/ranked_vset.toml ota_loop`, runs in /tmp/s21/loop_all), and 61.8 to 62.1 deg at the 1.08 V ff crossings.
- The stability bench did not solve its operating point at sf_cold. Every fallback failed and the transient operating point left OTA2 at its rail (1.18 V) in every copy, so no loop of OTA2 crossed unity gain. The 24-copy deck's operating point is fragile; at ss_cold its RC first floated in ph2 and the run did not finish in 10 minutes until the RC got OUT2's DC level through 1 GH. The deck now sets OTA2's output and the RC to VCM with `.nodeset`. A scratch run of that deck at sf_cold solved at once and read 63.94 deg (OTA2 in ph2), and ss_cold still reads 62.86 deg. `make crossed` on commit 8f551b4 (doc/crossed.md) confirms 63.94 deg at sf_cold and 58.73 deg at ss_cold_bcs, and reads psrr 35.86 and 34.28 dB and ripple 1.18 and 1.67 mV at ss_cold_bcs and ff_cold_1v08 (35.97, 34.37, 1.20 and 1.66 on 7908ee8; the chain decks' starting state had been written again from the model in between).
- The unity-gain gate's resistance is what costs the ph1 loop at ss_cold_bcs. At the same channel charge its resistance falls with the square of its length, so a gate at the kit's shortest 0.13 um would give back that margin. It was not tried, because it moves the charge split that sets the set-point.

Both stability items stand on signoff/pending as stability_crossed.

**The model no longer agreed on the step at ss_hot.** The whole `.ci/run` of commit 11c29e3 failed the model_agreement row at ss_hot with 35.0% (15% allowed), where it read 3.23% before the PH1 tap. The transistor step of the model bench settled in 10.10 us there and the model in 13.64 us, while the other corners agreed within 3.1%. The settle time counts the last exit from a band of 0.5% of the step (2.24 mV at ss_hot). The transistors' VSET overshot by 1.66 mV and settled before its overshoot, the model's by 8.5 mV and after it, so the row compared two times on either side of that jump.

We traced it on the model bench's own transistor step at ss_hot, with OUT1, OUT2, SUM1, SUM2 and PH1 saved (a scratch copy of its deck; runs in /tmp/ag). The transistors' level-0 rest was not the cause: the same deck with 9 us of level 0 before the step still settles in 10.10 us with 1.66 mV of overshoot. Three things the model left out were:

- **OTA2's output resistance in PH1.** In PH1 the RC draws its current from OTA2, which holds OUT2 through CI2 alone. OTA2's input pair (54 by 6 um, for its offset) puts about 1.2 pF on SUM2, so the feedback factor is about 0.3 and OTA2's closed-loop output resistance is about 1/(0.3 gm). OUT2 dipped by up to 20 mV in each PH1 of the step, and SUM2 by 6 mV. Over a PH1 window VSET's approach gives 80 to 84 kohm for the RC against the model's 63.4 kohm. An AC probe gives 15.5 kohm for OTA2 at 100 kHz, rising to 18 kohm at 1 MHz, so the model now reads the resistance over one PH1 window. A block run joins the RC 0.1 V under a held OUT2 for one PH1 (deck `ph1_window`), and the RC's resistance over the window less filter_ohm is ota2_hold_ohm: 12.8 kohm at tt, 17.0 at ss_hot and 18.4 at ff_hot.
- **The PH2 settling overshoots.** The model took each integrator's PH2 as one pole and left exp(-PH2/tau) of each move undone, 2.2% for OTA1 at ss_hot. A block run (deck `ph2_settling`, the biquad through one PH1 into a held PH2) shows that both outputs overshoot: at ss_hot OUT1 ends PH2 1.3% past its final value and OUT2 2.9% past it. The model now takes these signed parts from that run. OUT2's part reaches CFB in full, but CI2 only by the share that SUM2, not yet back at its rest, strands on CC, CC / (CI2 + CC + C_SUM2). C_SUM2 is read from the dips of OUT2 and SUM2 in the window run.
- **The dip reaches OUT1.** The same block run starts one biquad with VSET 0.1 V under OUT2. At ss_hot the PH2 after that PH1 leaves -7.3% of OUT2's dip at its end (OTA2 overshoots as it recovers), and CFB takes it. The dip is the RC's divider times OUT2's distance from VSET, so it adds a term in VSET to the first integrator, and the model's chain now runs the biquad and the RC as one state (y1, y2, VSET).

With these the model bench (`signoff sim signoff/ranked_vset.toml model --corner CORNER` on the tree of this change, runs in /tmp/ag/m3) reads:

| corner | settle_error_pct | settle_us | model_settle_us | ota2_hold_kohm | ph2_left1 | ph2_left2 | dip_left | biquad_q | sndr_db |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.03 | 13.524 | 13.520 | 12.81 | -0.33% | 0.12% | -3.0% | 0.6928 | 56.96 |
| ss_cold | 2.29 | 13.527 | 13.217 | 10.87 | -0.17% | -0.44% | -3.3% | 0.6923 | 58.06 |
| ss_hot | 4.09 | 10.104 | 9.691 | 17.04 | -1.33% | -2.90% | -7.3% | 0.6872 | 56.60 |
| ff_cold | 2.49 | 13.513 | 13.177 | 10.78 | -0.69% | 1.23% | -0.75% | 0.6936 | 57.08 |
| ff_hot | 3.47 | 13.519 | 13.051 | 18.41 | -4.83% | -0.47% | -5.4% | 0.6829 | 54.76 |

The two block runs add about 70 CPU-seconds to the model bench and to model_biquad at each corner. The ripple and psrr decks' starting state (scripts/precharge.py at tt) was written again from these parameters. OTA2's output resistance also stands in the circuit: at ss_hot it lengthens VSET's time constant by a quarter over the resistor and switch alone. The RC's corners still come from its resistor, which the rppd corners move by 10%.

**Under mismatch on attempt 2.** `make mismatch` on commit 79d67cb runs the 30 samples at tt and level 4 and at ss_hot and level 0, now the point of the largest systematic error (doc/mismatch.md). Every sample meets 5 mV at both. The worst is -2.11 mV at tt (sigma 0.68 mV, against 0.82 mV before the PH1 tap) and -3.03 mV at ss_hot (mean -1.41 mV, sigma 0.78 mV).

**Attempt 3, not landed: the unity-gain gate halved again.** On the landed attempt 2 (COFF 8.161 um), a scratch copy of sc_network with the unity-gain gate at 1.25/0.8675 um and its dummies at 0.7 and 0.434 um read +1.53, +0.96 and +2.98 mV at level 4 at ss_cold, ss_hot and ff_hot (runs in /tmp/s21/a3). The gap between ss_cold and ss_hot fell from about 1.4 to 0.58 mV, as the gate's share predicts, but ff_hot rose by about 2.3 mV against the 1.08 V corners, and OTA1's unity-gain loop in ph1 fell to 56.4 deg at ss_cold, under the stability row's 60 deg. The change was dropped.


## Start-up interval

The biquad has no reset and its clock runs as soon as VDDD is up, so with VDDD first the VDDA ramp left both integrators far from rest, and with code 8 at RST_N VSET peaked at 0.895 V against its final 0.70 V (`make sequence` on commit f569495). dwa now holds level 0 for 48 clock edges after RST_N rises, whatever CODE does, and follows CODE from edge 49. The logic bench checks the interval to the edge after every reset, mid-stream ones included, and the planted fault short_startup, which ends it one edge early, fails the logic bench in a copy of the tree. The steady-state decks run a build with the interval at 0 (the deck table in the README).

- **Yosys refused the parameter after read_slang.** `chparam -set STARTUP_CYCLES 0 dwa` stopped with "Module `dwa' is used with parameters but is not parametric!", because read_slang elaborates the design as it reads it. The power deck's gate netlist is built with `read_slang rtl/dwa.sv --top dwa -G STARTUP_CYCLES=0` instead, and Icarus takes `-P dwa_cosim.STARTUP_CYCLES=0`.
- **A threshold on the DAC node ended the interval at the first PH1.** While the interval holds level 0, the sampling branch still kicks the empty DAC node by up to 0.29 V for about 3.5 ns at each PH1 (3 us smoke runs of the sequencing decks). The sequence post takes the interval's end where the node first rises through half its final level and stays there on average over a quarter cycle, and its test signal carries such kicks.
- **The interval alone does not bound VSET with VDDD first.** `make sequence` on commit 53e8a99 (product logic, both orders at tt and ss_cold, runs in build/sequence/runs) holds the DAC node at level 0 for 24.5 us after RST_N in every run. With VDDA first VSET stays under 0.595 V (tt) and 0.307 V (ss_cold) during the interval, and its highest value after RST_N is the level 0 to 8 step's own peak, 0.718 V at tt and 0.755 V at ss_cold. With VDDD first at tt, however, VSET rises from 0.03 V at RST_N to 0.812 V at 9.8 us while the DAC node is still empty, and settles to 0.30 V only after about 18 us. The integrators come up from the state that the running clock left in them while VDDA was absent, and the biquad's own response to that state overshoots, whatever the code. The bound of the step's peak (0.7185 V) plus 5 mV is missed by 88 mV. At ss_cold, the slower OTAs keep the same transient to 0.561 V, inside the bound. The fix must act on VSET or on the integrators during the interval: a switch that holds VSET at VSS until the interval ends (its leakage into the filter's 51 kohm must stay under a few nA at ff_hot), or reset switches across CI1 and CI2 driven by the same logic output.
- **VSET is held near VSS through the interval.** dwa has a registered output, hold, which reset sets and the edge that registers the first code clears. A build with no interval ties it low, even in reset, because the steady-state decks start after the interval. HOLD closes the series NMOS pair of vset_filter from VSET to VSS (see Systematic set-point, attempt 2, for why a single NMOS would not do), so the start-up of the integrators never reaches VSET. Once HOLD falls, VSET rises through the RC to the biquad's level. The logic bench compares hold with the model at every edge, and the reset test checks it in reset, through the interval and in the build with no interval. With the new checks short_startup gives 2007 failures. `make sequence` on commit 82e1060, and again on 32b0995 with the same figures (product logic, both orders at tt and ss_cold, runs in build/sequence/runs), holds VSET under 43 mV through the interval in all four runs (29 and 43 mV at tt with VDDA and VDDD first, 16 and 25 mV at ss_cold), and VSET's highest value after RST_N is the level 0 to 8 step's own peak, 0.707 V at tt and 0.741 V at ss_cold. Every run meets the bound. `make sequence` on commit 20da743 also runs ff_hot, with the same figures at tt and ss_cold: there VSET reaches 38 mV with VDDA first and 57 mV with VDDD first while hold is high, and both runs meet the bound.

## Full chain

- **The DWA outputs stayed at zero in the first co-simulation.** d_cosim gives the first node of its input and output lists the top bit of the Verilog vector, so the clock landed on TEST_SEL2 and the logic never clocked. The node lists in `netlist/dwa_logic_cosim.spice` now run from the top bit down, and a 5 us run with code 5 gave the expected rotation (bits 0 to 4, then 5 to 1, then 2 to 6).
- **In the full chain the DWA pointer stepped by two and left units on** (levels bench: level 1 climbed to four units, INL 149 mV; ripple 12.2 mV). The input bridges had a band from 0.45 to 0.55 VDDD in which an input reads X. The clock generator's CLKL edge put time points inside that band, and Verilog counts both 0 to X and X to 1 as rising edges. The bridges now have a single threshold at VDDD/2, and a 5 us probe of the chain showed one unit stepping round as expected.
- **The power deck stopped at a PH1 edge once the filter's gate and the HOLD buffer were in.** From a power-up at zero (uic) it gave 'timestep too small' at VDDA at 1.008 us, where PH1 rose with all eight units turning on, and the edge moved (124 ns, 268 ns, 1.508 us, 2.509 us) with each small change: the tie cell of HOLD, a 1 kohm in place of the gate, a 10 pF decoupling capacitor, a 6 nm longer COFF. A 2 or 5 ns step ceiling, reltol 1e-4, itl4 100, gmin 1e-11, vntol 1e-5, rshunt and trapezoidal steps did not help. At every failure the integrators were still far from rest (SUM1 at 0.30 V and SUM2 at 0.27 V at 1 us), so the deck now starts, like step, from an operating point with the biquad near its level-8 rest and RST_N rising at 100 ns. It runs through at tt and reads 0.2421 mW over 2 to 3 us, against 0.2471 mW from the power-up.
- **xschem kept the `.subckt` line of a leaf commented out** even with `top_subckt` set in the rc file, so the hand-written levels above could not instantiate it. The Makefile restores the `.subckt` and `.ends` lines and drops `.end` after netlisting.
- **The full-chain operating point failed** (gmin and source stepping, then the transient fallback, with NaN on every node). The unit array with its latches and the switched-capacitor loop together gave Newton no foothold; the biquad alone converged only through the transient fallback. Every full-chain bench now powers up: supplies, IREF, VCM and ATEST ramp from zero over 200 ns and the run starts there (`uic`), with RST_N low for two cycles.
- **A 45 us full-chain run took over 15 minutes.** The d_cosim instance makes ngspice lower trtol from 7 to 1 for the whole circuit. The option xtrtol raises it again (7 halved the run time), and with a 4 ns step ceiling and xtrtol=3 a 45 us run takes about 12 minutes.
- **Full-chain runs stopped with 'timestep too small', cause unrecorded**, each time 20 to 26 ns after a CLK falling edge, where PH1 rises and the latches, the unit switches and the sampling switches all move at once: psrr at tt (5 ns step ceiling, xtrtol=7) and ripple at ss_cold (4 ns, xtrtol=7). The same decks ran through with a 3, 4 or 5 ns ceiling and xtrtol=3, so the failure depends on where the time points fall rather than on the circuit. The benches use a 4 ns ceiling and xtrtol=3, which cost about 15% more time than xtrtol=7.

## Drawn array

- **The kit's device generators ignore the box.** They draw every device at the origin, so the script draws each size once as a cell of its own and places it with `getcell`.
- **Small devices broke spacing rules inside themselves.** On minimum-length and narrow devices the generator puts the gate via and contact closer than M2.b and M1.b to the drain's. Those devices take `viagate 0` and `gate_to_polycont 0.3`, with the gate on metal1.
- **LVS failed on the estimated wire loads.** The ideal capacitors of the COM and DAC estimates sat inside unit_array. They are gone; the extracted array carries the drawn capacitance instead (6.7 fF on each COM, 48 fF on the DAC node).
- **GO and GD first extracted at 37 fF**, 17 fF of it coupling between the two in adjacent columns. The quiet VSS and VDDD columns now run between them, with a free track, and the driver sits above the switches. GO and GD carry 19 and 23 fF.
- **VDDA was shorted to VDDD and VSS** after that reorder, where the metal1 VDDA link crossed the driver's ties. It now runs round the left end of the slices.
- **The driver's edges are slower on the extracted array**: about 3 ns on and 50 ns off at tt, against 1 and 20 ns on the schematic. The crossover row still reads 0 ns, with at least 7.4 uA of summed switch current against the 5 uA threshold.
- **INL grew from 0.07 mV to 0.40 mV at tt** on the extracted array (levels bench). The levels bow down to the middle, and level k with DWA switches min(k, 8-k) units on and as many off in every cycle, so the error follows the number of switching events: about 40 fC a cycle at level 4, or 5 fC for each unit switched on or off. That is inside the budget's 0.6 mV for switching charge at tt. At the slow corners the slower edges cost more: 0.87 mV at ss_cold and 1.08 mV at ss_hot in the whole sign-off run, still inside the 2 mV row but past the budget's line for switching charge.
- **The driver fault that swaps the pull-up and pull-down sizes is no longer caught.** On the schematic it was caught at ss_cold and ff_cold only with the 20 fF estimate on COM; with the drawn 6.7 fF the summed switch current stays at 8.0 uA (ss_cold) and 6.4 uA (ff_cold). The fault now patches the layout script too, stays in the configuration, and is a listed miss.

## CI time

- **On a 2.0 GHz machine the step and levels decks passed the 30-minute limit of one run.** A full-chain deck costs about 47 CPU-seconds for each simulated microsecond there (44 with the extracted array, measured on the 14 us psrr deck at tt beside six other runs), so the 45 us step deck needed about 35 minutes. Every configuration now has `patience = 3`, and the full-chain decks were cut from 711 us to 599 us in all (ripple 28, step 40, psrr 14 and levels 37 us at five corners, power 4 us at tt).
- **Benches share no results**, so the step and levels figures can't come from one run: each figure is named after its own bench. Each deck was shortened on its own instead:
  - step holds level 0 for 18 us and level 8 for 22 us. The level-0 mean over 14 to 18 us is within 0.1 mV of its settled value at level 4.5 (ripple bench, tt).
  - levels holds each code for eight cycles, not nine. The units take a code one cycle after it changes, so the level shows on the DAC node for exactly the eight cycles from one PH1 opening to the eighth after. The post script now averages from the PH1 edge on which the level arrives, read from the run, so that the window and the level share both ends.
  - psrr reads its two tones from 8 to 14 us with a Hann window. VSET is still settling from power-up there, and the Hann window keeps that slow tail out of the 0.5 and 1.5 MHz bins. A plain window over 8 to 14 us gave 37.2 dB at tt, against 37.35 dB at 18 to 26 us.
  - power averages 2 to 4 us; at full-scale code every unit stays on and the pointer returns to the same place each cycle.
- **psrr from 6 to 14 us moved its figure by too much.** The Hann window over 6 to 14 us gave 36.50 dB at tt against 37.35 dB, more than a tenth of the 7.35 dB margin, because VSET is still 26 mV from its level at 6 us. The window starts at 8 us.
- **The ripple window can't move earlier.** On the same tt run, the peak-to-peak over 18 to 26 us is 1.74 mV and over 16 to 24 us 1.82 mV, against 1.49 mV over 20 to 28 us, because VSET is still settling from power-up. The ripple deck stays at 28 us.

No figure moved by more than a tenth of its margin. The old figures are those of the whole sign-off run of the first cut (doc/results.md before this change); the new ones are `signoff sim` runs of the new decks on the same schematic, and each psrr pair and the power pair come from one run read over both windows. All are from the schematic with estimated wire loads.

| figure | corner | old | new | a tenth of the margin |
|---|---|---|---|---|
| settle_us | tt | 13.02 | 13.27 | 0.70 |
| settle_us | ss_hot (worst) | 13.30 | 13.32 | 0.67 |
| vset_error_mv | tt | 1.57 | 1.76 | 0.84 |
| vset_track_mv | tt | 0.156 | 0.342 | 0.48 |
| vset_track_mv | ss_hot (worst) | 1.101 | 1.303 | 0.39 |
| psrr_db | tt | 37.353 | 37.361 | 0.74 |
| psrr_db | ff_cold (worst) | 34.562 | 34.581 | 0.46 |
| inl_mv | tt | 0.039 | 0.068 | 0.196 |
| inl_mv | ff_hot (worst) | 0.062 | 0.120 | 0.194 |
| power_mw | tt | 0.2165 | 0.2168 | 0.018 |

- **The model's planted fault runs one corner after another.** signoff reruns a fault's row with one job, so small_damping_cap ran the model bench at the five corners in turn, 1996 s of the whole run's 6673 s (the .ci/run of commit ac92bda). The CPU budget holds: the full-chain decks take about 480 of the run's 608 CPU-minutes and everything else 21%.

### Within an hour on the 2.0 GHz machine

The run of commit ac92bda took 111 minutes and 608 CPU-minutes, and its full-chain decks cost about 48 CPU-seconds for each simulated microsecond. The budget now is 60 minutes and 320 CPU-minutes for the whole run, of which the full-chain decks get 240 CPU-minutes and at most 450 us at five corners. We cut the decks on two levers, the solver and the windows, and moved the model's planted fault to a short bench. Every figure below was run with `signoff sim signoff/ranked_vset.toml BENCH` on the schematic with the extracted array.

- **The model's fault reran the transistor step.** small_damping_cap failed biquad_q, which the model bench printed after its 20 us transistor step, so the fault cost five runs of the whole bench one after another. biquad_q and f0 now come from the bench model_biquad (`python3 -m model.bench biquad`), which runs the same block simulations and the model's biquad without the step: 28 to 41 CPU-seconds a corner. It gives the same Q as before at every corner (0.6933, 0.7231, 0.7014, 0.6933 and 0.6934). The model bench keeps the step for model_agreement and sndr.
- **Solver settings.** Over the first 3 us of the demo deck at tt, eight runs side by side, each setting gave these counts and times:

  | setting | Newton iterations | time points | analysis time (s) |
  |---|---|---|---|
  | gear, reltol 1e-4, xtrtol 3 (as landed) | 19591 | 5537 | 134 |
  | gear, reltol 1e-4, xtrtol 7 | 16202 | 4292 | 123 |
  | trap, reltol 1e-4, xtrtol 3 | 15727 | 4198 | 112 |
  | gear, reltol 3e-4, xtrtol 3 | 15187 | 4036 | 119 |
  | gear, reltol 3e-4, xtrtol 7 | 12300 | 2997 | 91 |
  | trap, reltol 1e-4, xtrtol 7 | 13173 | 3259 | 91 |
  | trap, reltol 3e-4, xtrtol 7 | 9204 | 2084 | 64 |

  A deck's own `.option xtrtol` is ignored when the configuration's options already set it, so the configuration no longer sets xtrtol, and the full-chain decks set their method, reltol and xtrtol in their shared fixture (benches/chain_fixture.spice).
- **Trapezoidal steps at reltol 3e-4 were fastest but wrong at ff_cold.** They kept INL within 0.02 mV at tt and ss_hot, but at ff_cold OUT2 sat 2 mV high and wandered by 1 mV over 8 us with the DAC node and every unit switching correctly in every cycle. Ripple read 2.90 mV against 2.20 mV, and vset_track 3.21 mV against 1.12 mV. The same ripple deck at ff_cold with the landed settings read 2.165 mV, with gear at 3e-4 and xtrtol 7 2.147 mV, with trap at 1e-4 and xtrtol 7 2.170 mV, and with gear at 1e-4 and xtrtol 7 2.156 mV, so the drift was numerical. The decks use gear at reltol 3e-4 with xtrtol 7. Trap at 1e-4 with xtrtol 7 was as fast and as close, and gear was kept because every other bench and every landed figure use it.
- **Settings that were not taken.** abstol 1e-10 with vntol 1e-5 on top of gear at 3e-4 left the time points of the ff_cold ripple run unchanged (12293 against 12332). xtrtol 10 cut them by 11% (10918), but ran no faster in wall time beside seven other runs and read ripple 0.011 mV lower at tt, where the margin against the old figure was already thin.
- **ripple and psrr start one update before their steady state.** A full-chain operating point converges once the biquad's nodes are held by `.ic` (dynamic gmin stepping), so these decks start with the supplies up and the logic in reset. A start at the level itself did not hold: the two reset cycles put three samples of the empty DAC node into the biquad, and VSET fell 85 mV before it recovered (tt). The decks therefore release RST_N at 100 ns, which leaves one empty sample, and set OUT1, OUT2 and VSET to the state that this one sample carries into the steady state, from the model at tt (`scripts/precharge.py`, `make precharge`). The level scales with the corner's rppd sheet resistance. ngspice does not give `temper` to a `.param`, so the start leaves out rdac's temperature coefficient and is about 4 mV low at 125 C. At tt VSET is within 0.05 mV of its level from 3 us on.
- **The old ripple window still held the power-up tail.** In the old deck at tt, the 1 us means of VSET rose by 0.15 mV from 20 us to 23 us and were flat after that, and the peak-to-peak over 24 to 28 us was 1.45 mV against the 1.62 mV of the 20 to 28 us window. A settled window therefore reads up to 0.17 mV lower at tt, where a tenth of the margin is 0.138 mV, and the new window reads 0.130 mV lower. The window runs from 6 to 14 us: at 125 C the 4 mV start needs until 6 us, and 5 to 13 us read 2.36 mV at ff_hot.
- **psrr reads its tones from 1 to 7 us** with the Hann window, one sample after the first code.
- **step starts 10 mV below level 0.** The biquad starts at the rest state of a DAC node at -10 mV (OUT2 and VSET at 0.29 V, OUT1 at VCM), which the two reset cycles leave alone because reset empties the DAC node just as level 0 does. Level 0 is averaged from 5 to 9 us, the step lands at 9 us and level 8 is averaged from 25 to 29 us. From that start VSET overshoots level 0 by about 0.6 mV at 8 us (tt), and the old window too read its level on the way down from an overshoot (0.2 mV above the settled level at tt). A first version with level 0 from 6 to 10 us and the step at 10 us read vset_track 0.637, 1.136, 1.509, 1.489 and 1.090 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, each within a tenth of its margin of the old figure (ff_cold by 0.371 against 0.388 mV), and was cut by 1 us to keep the decks clear of 240 CPU-minutes.
- **levels keeps its deck** apart from the solver, because it reads the DAC node, which a precharged biquad would not shorten. power, which has no XSPICE device, was changed after the first whole run (below).

The decks now simulate 438 us in all: levels 37.05, step 29, ripple 14 and psrr 7 us at five corners, power 3 us at tt. Old figures are those of the .ci/run of commit ac92bda (doc/results.md before this change). New figures are `signoff sim` runs of the new decks and settings at five corners. The worst corner is the old run's worst for that figure.

| figure | corner | old | new | change | a tenth of the margin |
|---|---|---|---|---|---|
| vset_ripple_mv | tt | 1.62 | 1.490 | -0.130 | 0.138 |
| vset_ripple_mv | ss_cold | 1.243 | 1.318 | +0.075 | 0.176 |
| vset_ripple_mv | ss_hot | 1.256 | 1.218 | -0.038 | 0.174 |
| vset_ripple_mv | ff_cold (worst) | 2.197 | 2.147 | -0.050 | 0.080 |
| vset_ripple_mv | ff_hot | 2.046 | 2.029 | -0.017 | 0.095 |
| settle_us | tt | 13.27 | 13.27 | +0.001 | 0.673 |
| settle_us | ss_cold | 13.28 | 13.30 | +0.018 | 0.672 |
| settle_us | ss_hot (worst) | 13.32 | 13.54 | +0.219 | 0.668 |
| settle_us | ff_cold | 13.26 | 13.26 | +0.003 | 0.674 |
| settle_us | ff_hot | 13.27 | 13.27 | -0.001 | 0.673 |
| psrr_db | tt | 37.37 | 37.36 | -0.013 | 0.737 |
| psrr_db | ss_cold | 39.76 | 39.77 | +0.013 | 0.976 |
| psrr_db | ss_hot | 40.04 | 40.07 | +0.029 | 1.000 |
| psrr_db | ff_cold (worst) | 34.58 | 34.58 | +0.001 | 0.458 |
| psrr_db | ff_hot | 35.06 | 35.07 | +0.007 | 0.506 |
| inl_mv | tt | 0.4042 | 0.370 | -0.034 | 0.160 |
| inl_mv | ss_cold | 0.8671 | 0.899 | +0.032 | 0.113 |
| inl_mv | ss_hot (worst) | 1.084 | 1.006 | -0.078 | 0.092 |
| inl_mv | ff_cold | 0.1041 | 0.086 | -0.018 | 0.190 |
| inl_mv | ff_hot | 0.1724 | 0.159 | -0.013 | 0.183 |
| vset_track_mv | tt | 0.3734 | 0.354 | -0.020 | 0.463 |
| vset_track_mv | ss_cold | 0.8641 | 1.124 | +0.260 | 0.414 |
| vset_track_mv | ss_hot (worst) | 1.298 | 1.516 | +0.218 | 0.370 |
| vset_track_mv | ff_cold | 1.118 | 1.221 | +0.103 | 0.388 |
| vset_track_mv | ff_hot | 0.8325 | 0.817 | -0.016 | 0.417 |
| vset_error_mv | tt | 1.784 | 1.757 | -0.027 | 0.822 |
| power_mw | tt | 0.2186 | 0.2192 | +0.001 | 0.018 |
| nonoverlap_min_ns | tt | 4.786 | 4.783 | -0.003 | 0.279 |
| nonoverlap_min_ns | ff_cold (worst) | 3.057 | 3.060 | +0.003 | 0.106 |

No figure moved by a tenth of its margin. The closest were ripple at tt (0.130 against 0.138 mV, the old window's tail) and INL at ss_hot (0.078 against 0.092 mV). Every deck ran through at every corner.

- **The first whole run missed the CPU budget.** The `.ci/run` of commit b88dc90 (clean clone, empty HOME, 8-core 2.0 GHz Xeon) took 2652 s and 327 CPU-minutes. Its full-chain runs took 221 CPU-minutes for 439 us (30 CPU-seconds a microsecond, from the time of each ngspice run on its own core), and everything else about 107: the model bench 31 (five transistor steps of about 300 CPU-seconds), atest 18 (35 runs, every operating point through gmin stepping), unit_match 11, the clock bench 8, the power deck 8 (484 s for 4 us of gate-level logic) and the rest in short benches, faults, the drawn array's configuration and the build. Two cuts followed:
  - The clock bench ran 1.2 us on a 0.1 ns step ceiling, 90 s a corner. On a 0.5 ns ceiling it takes about 30 s, and nonoverlap_min_ns moved by 0.015 ns at most over the five corners (ss_cold) against a tenth of the margin of 0.106 ns at ff_cold.
  - The power deck runs at reltol 3e-4 and stops at 3 us, with power averaged over 2 to 3 us. From the same run, the 2 to 4 us mean was 0.21866 mW and the 2 to 3 us mean 0.21915 mW, against 0.2186 mW before.
- **The second whole run is still over the CPU budget.** The `.ci/run` of commit 5fab99b, with both cuts, took 2741 s and 333 CPU-minutes: 227 for the full-chain runs (438 us, 31 CPU-seconds a microsecond) and about 106 for everything else. The chain's runs each took 4 to 11% longer than in the first run (step 4471 s against 4112, ripple 2436 against 2201, atest 1304 against 1083), so the two cuts, about 8 CPU-minutes, were lost in the spread between runs. The wall time (46 minutes), the 450 us and the 240 CPU-minutes of the decks and the model fault's 2 CPU-minutes a corner are met. The 320 CPU-minutes of the whole run and the 80 of everything else are not. What is left to cut lies outside the full-chain decks: the model bench's 20 us transistor step (300 CPU-seconds a corner, and neither reltol 3e-4 nor trapezoidal steps held its figure), and the operating points of atest and unit_match, which each go through gmin stepping (about 1.2 s for each of 17 operating points in a run, 65 runs).
- **How signoff spreads the runs.** It starts the runs in the order of the rows that read them, locked rows first, and not in the order of the benches in the configuration, so levels, the longest deck, starts after ripple, step and psrr have been given their cores. The spec group of the first whole run still ended in 2251 s, with all eight cores busy until the last levels runs, so nothing was changed there.
- **Cuts that were tried and not taken.** The model bench's transistor step at reltol 3e-4 stopped with 'timestep too small' at ss_cold (9.26 us, node vdda) and saved only a tenth of its time elsewhere. The same step with trapezoidal steps moved settle_error_pct at ss_hot from 3.37 to 2.07%, more than a tenth of its margin (1.16). `.option noopiter` made the atest bench slower (23 s against 20 s at tt), because gmin stepping then starts from a worse point.
- **The operating points of atest and unit_match fell to source stepping.** Each op of these decks starts cold. Direct Newton meets NaN there (`set ngdebug`: node vdda), and dynamic gmin stepping comes down to 1 pS and then fails its last step, the one that drops the diagonal conductance. In 12 of the 35 atest runs (68 ops) and 12 of the 30 unit_match runs (47 ops) ngspice then fell to true gmin stepping and source stepping, and such a run took up to 137 s against about 23 s. `.option gshunt=1e-12` leaves a 1 pS conductance from every node to ground, so that last step is the one that had just converged, and `noopiter` skips the direct try. Summed over the runs of `signoff sim signoff/ranked_vset.toml BENCH` at eight jobs, atest went from 1318 to 471 s (35 runs) and unit_match from 810 to 239 s (30 runs); the drawn array's configuration runs the same unit_match deck in 230 s. No op fell to source stepping. The unit currents moved by 6e-6 of themselves at tt, alike into the DAC node and at ATEST, so the figures, which are differences and ratios of these currents, barely moved:

  | figure | run | old | new | change | a tenth of the margin |
  |---|---|---|---|---|---|
  | atest_error_pct | tt | 0.0012418 | 0.0012462 | +0.0000044 | 0.0199 |
  | atest_error_pct | ff_hot (worst corner) | 0.049957 | 0.049969 | +0.000012 | 0.0150 |
  | atest_error_pct | tt sample 1 (worst sample) | 0.0037425 | 0.0037445 | +0.0000019 | 0.0196 |
  | unit_sigma_pct | tt sample 17 (worst sample) | 0.292952 | 0.292953 | +0.000001 | 0.0207 |

  Over all 35 atest runs and 30 unit_match runs the largest change was 1.9e-5 % in each. Tried and not taken: gmin 1e-10 (16 s at tt sample 1, and 9.7 s with noopiter, but with noopiter at ff_hot every op fell to source stepping, 118 s); `optran` straight to a transient op (no answer in 300 s); and one DC sweep of a selector source through all 17 states, so that each state starts from the last (30 s at ff_hot, because each state still needed gmin stepping, and 59 s with ramped controls over 161 points). `noopiter` alone had made atest slower (above); with the shunt it saves a quarter (11.8 s against 15.8 s at tt sample 1, 14.3 against 23.6 s at ff_hot).


### Room under the budget on a slower machine

- **The third whole run was slower, not cheaper.** The `.ci/run` of commit f414130 (clean clone, empty HOME, 8-core 2.0 GHz Xeon), with the node shunt in atest and unit_match, took 2788 s and 345 CPU-minutes (343.0 user, 2.1 system). atest fell from 22 to 9.1 CPU-minutes and unit_match from 12 to 4.2, but the same full-chain decks took 261 CPU-minutes for their 438 us (36 CPU-seconds a microsecond) against 227 in the run of 5fab99b: step 5068 s against 4471, ripple 2829 against 2436, and the model bench 37.5 CPU-minutes against 30. The machine ran about 15% slower, more than the 5% spread between runs that the kit notes give. Everything else took about 84 CPU-minutes: the model bench 37.5, atest 9.1, unit_match 4.2, model_biquad 3.3, ota_loop 3.3, the clock bench 2.9, the flow 2.4, the driver bench 2.0, and about 19 in the planted faults, the drawn array's configuration, the build and pytest. Both configurations ended as before (SIGNOFF OPEN with the two listed driver faults; SIGNOFF PASS). Three more cuts in the full-chain decks followed, each judged against that run's figures.
- **levels takes trapezoidal steps.** levels reads the DAC node alone, and the drift of OUT2 that trapezoidal steps allow at ff_cold (above) does not reach it. `.option method=trap` after the fixture's line takes about 70% of gear's time (91 against 64 s in the solver table above); five levels runs side by side took 4206 s against 6151 s in the CI run. INL against the CI run of f414130 (gear, reltol 3e-4) and against the run of ac92bda (gear, reltol 1e-4, xtrtol 3):

  | corner | reltol 1e-4 (ac92bda) | gear 3e-4 (f414130) | trap 3e-4 | change | a tenth of the margin |
  |---|---|---|---|---|---|
  | tt | 0.4042 | 0.3704 | 0.4218 | +0.051 | 0.163 |
  | ss_cold | 0.8671 | 0.8991 | 0.8970 | -0.002 | 0.110 |
  | ss_hot (worst) | 1.084 | 1.0057 | 1.1024 | +0.097 | 0.099 |
  | ff_cold | 0.1041 | 0.0860 | 0.1162 | +0.030 | 0.191 |
  | ff_hot | 0.1724 | 0.1590 | 0.1769 | +0.018 | 0.184 |

  The change at ss_hot is within a tenth of its margin by 0.003 mV. Against the deck at reltol 1e-4, trap at 3e-4 lies within 0.030 mV at every corner, where gear at 3e-4 lay up to 0.078 mV away, so the change moves INL back toward the deck at reltol 1e-4.
- **psrr takes trapezoidal steps.** Five psrr runs side by side took 933 s against 1288 s in the CI run, and psrr_db moved by 0.004 dB at most: 37.357 to 37.356 dB at tt, 39.773 to 39.772 at ss_cold, 40.069 to 40.068 at ss_hot, 34.581 to 34.583 at ff_cold (worst; a tenth of the margin 0.458) and 35.067 to 35.064 at ff_hot. ripple and step keep gear, because they read OUT2 and VSET, where trap drifted.
- **step stops at 27 us** and reads level 8 from 23 to 27 us. Read from the CI run's own step data cut at 27 us, the figures move by less than half of a tenth of their margin:

  | figure | corner | 25 to 29 us | 23 to 27 us | change | a tenth of the margin |
  |---|---|---|---|---|---|
  | settle_us | tt | 13.271 | 13.271 | 0.000 | 0.673 |
  | settle_us | ss_hot (worst) | 13.539 | 13.354 | -0.185 | 0.646 |
  | vset_error_mv | tt | 1.757 | 1.757 | 0.000 | 0.824 |
  | vset_track_mv | tt | 0.354 | 0.354 | 0.000 | 0.465 |
  | vset_track_mv | ss_cold | 1.124 | 1.054 | -0.070 | 0.388 |
  | vset_track_mv | ss_hot (worst) | 1.516 | 1.362 | -0.154 | 0.348 |
  | vset_track_mv | ff_cold | 1.221 | 1.221 | 0.000 | 0.378 |
  | vset_track_mv | ff_hot | 0.817 | 0.817 | 0.000 | 0.418 |

  A 2 us window from 25 to 27 us moved the figures more (vset_track at ss_hot by +0.119 mV, settle_us at ff_hot by +0.249 us) and was not taken. The decks now simulate 428 us: levels 37.05, step 27, ripple 14 and psrr 7 us at five corners, power 3 us at tt.
- **Tried and not taken.**
  - ripple from a precharge that follows the corner's temperature. A replica of rdac carrying 10 uA gave the DAC node's volts of one unit at the run's corner and temperature, and each biquad node was held to its precharge through a conductance that fell from 1 S to zero over the first nanosecond (`alterparam` with `reset` cannot serve: after `reset` the d_cosim instance found no co-simulator ports). At 125 C the start then lay 0.5 mV (ss_hot) and 1.7 mV (ff_hot) below the level, against 5.3 and 5.8 mV before, but no shorter window held every corner: over 4 to 12 us ripple read 2.258 mV at ff_cold against 2.147 (+0.111, a tenth of the margin 0.085), over 5 to 13 us 1.864 mV at ff_hot against 2.029 (-0.165 against 0.097), and even 6 to 14 us read 1.868 at ff_hot, because the old 125 C start still carried a 0.2 mV tail through the old window. The ripple deck keeps its start and its 6 to 14 us window.
  - The model bench's transistor step with a 20 ns step ceiling in place of 4 ns: 15% fewer time points at tt (17296 against 20384) but the same CPU time within 4%, since the points it saves lie on quiet stretches. Stopping the step at 18 us moved settle_error_pct at ss_hot by 3.2 and at ff_hot by 1.9 (a tenth of the margin 1.16 and 1.03).
  - The model bench's transistor step at trtol 14, twice the default: settle_error_pct moved by 0.02 at most at tt, ss_hot and ff_hot, and the step took about a seventh less time, but at ss_cold it stopped with 'timestep too small' at 17.26 us (node vdda), as reltol 3e-4 had at 9.26 us.
  - atest as one DC sweep through its 17 states with the node shunt: each state still needed gmin stepping from the last (30 s at ff_hot against 14 s). `gminfactor` 100 and 1000 made the ops slower at tt (20 and 24 s against 14 s).
- **The fourth whole run.** The `.ci/run` of commit 1f6502b (clean clone, empty HOME, 8-core 2.0 GHz Xeon) took 2579 s and 292 CPU-minutes (289.9 user, 1.9 system). Its full-chain runs took 211 CPU-minutes for 428 us, 30 CPU-seconds a microsecond: step 76.5, levels 69.6, ripple 44.3, psrr 15.7 and power 4.7. Every figure that these decks printed at every corner equals the one given above for its setting (INL 0.4218, 0.8970, 1.1024, 0.1162 and 0.1769 mV; vset_track 1.054 mV at ss_cold and 1.362 at ss_hot; settle_us 13.35 at ss_hot). Everything else took about 81 CPU-minutes: the model bench 36.4, atest 8.9, unit_match 4.4, ota_loop 3.6, model_biquad 3.1, the clock bench 3.1, the flow 2.5, the driver bench 2.2, and about 17 in the faults, the drawn array's configuration, the build and pytest. The wall time, the whole run and the full-chain decks are within the budget; everything else is 1 CPU-minute over its 80, and stays on `signoff/pending`. The model bench's transistor step is nine tenths of its time and held its figure under no setting tried, so the next cuts lie in its block simulations, which the model, model_biquad and small_damping_cap runs repeat fifteen times: the ten unit operating points (16 s a corner, each from a cold gmin stepping) and the clock run on a 0.5 ns step ceiling (20 s a corner).

### Everything else under its 80 CPU-minutes

The run of commit 1f6502b left everything outside the full-chain decks at about 81 CPU-minutes. The model bench was 36.4 of them, and its block simulations run fifteen times in a CI run: in the model and model_biquad benches and in the planted fault small_damping_cap, at five corners each. Each change below was run with `signoff sim signoff/ranked_vset.toml BENCH` at five corners, on the schematic with the extracted array, and compared with the CI run of 1f6502b.

- **The model's unit operating points take the node shunt.** The ten cold ops of the units deck went through dynamic gmin stepping each, as atest's did. The shunt and `noopiter` now come from one include, benches/cold_op.spice, which atest, unit_match and the units deck share. The units deck took 10 s against 14 s at tt. The mean unit current moved by about 1e-5 of itself at most, in the six digits printed (10.0095 to 10.0096 uA at ff_hot).
- **The model's clock run takes a 10 ns step ceiling.** Between edges nothing moves, and at each edge ngspice cuts the step to about 0.15 ns on its own: of 705 accepted points at tt, 626 lie within 50 ns after the three CLK edges. The analysis took 8.8 s against 16.5 s on the 0.5 ns ceiling. ph2_delay_ns moved by 0.035 ns at most (ss_hot, 36.361 to 36.396), and ph1_s and ph2_s by 0.005 ns at tt. The model reads these times for its sampling windows and its update instant, 240 ns and 12.8 us long, so neither model figure moved (below).
- **The latch drivers are one instance where they share every net.** The model's transistor step hangs the eight latch drivers on PH1, each holding its unit off, and they are 176 of its devices. Without them the same step at tt took 175 s against 420 s, for the same 100 thousand Newton iterations, so they cost three fifths of the step. They see the same nets, so one instance with `m=8` stands for all eight. Over one rise and one fall of PH1 at tt, on a 0.02 ns step ceiling, eight copies drew 14.222 and 10.715 fC per volt from PH1, and one instance with m=8 drew 14.254 and 10.715. The model's clock run takes the same instance. The clock bench holds four drivers on and four off, now one instance of m=4 each, and its 19 register-pin inverters one instance of m=19. The full-chain decks keep every driver, because there each unit has its own code.

| figure | corner | 1f6502b | new | change | a tenth of the margin |
|---|---|---|---|---|---|
| settle_error_pct | tt | 2.2215 | 2.1977 | -0.024 | 1.278 |
| settle_error_pct | ss_cold | 1.5104 | 1.5564 | +0.046 | 1.349 |
| settle_error_pct | ss_hot | 3.3665 | 3.3660 | -0.000 | 1.163 |
| settle_error_pct | ff_cold | 3.0343 | 3.0343 | +0.000 | 1.197 |
| settle_error_pct | ff_hot (worst) | 4.7012 | 4.7012 | +0.000 | 1.030 |
| biquad_q | ss_cold (worst) | 0.723095 | 0.723093 | -0.000002 | 0.0027 |
| nonoverlap_min_ns | tt | 4.7826 | 4.7826 | 0.000 | 0.278 |
| nonoverlap_min_ns | ff_cold (worst) | 3.0600 | 3.0590 | -0.001 | 0.106 |
| nonoverlap_min_ns | ss_cold | 6.3958 | 6.3980 | +0.002 | 0.440 |

sndr_db printed the same six digits at every corner (61.966, 64.195, 62.079, 61.627 and 59.525 dB), and biquad_q moved by at most 4e-6 at every corner. The model bench took 230 CPU-seconds at tt against 412 (198 to 256 at the five corners), and the clock bench 13 s a corner against 37.

- **Tried and not taken.**
  - ota_loop with the node shunt and `noopiter`. At tt each of its two ops of the 24 loop copies fell from 12 s to 5 s, and every loop gain moved by about 1e-6 of itself, but at ss_cold dynamic and true gmin stepping both failed, then source stepping, and the op went on as a transient op for more than 10 minutes before it was stopped. With the shunt alone the ss_cold run took 35.9 s against 36.9 s, and with `noopiter` alone 124 s. ota_loop keeps its deck.
  - The model's transistor step with level 0 held 1.5 us in place of 2.5 us, stopping at 19 us so that the time after the step stays the same. settle_error_pct moved by 0.08 at most (ss_cold, 1.511 to 1.587), but the bench took 438 CPU-seconds at tt against 412, because the level-0 run is quiet and costs little.
  - The model's clock run at reltol 3e-3: 2.1 s, but ph2_delay moved by 1.3 ns at tt (20.09 to 18.79 ns).
- **The fifth whole run.** The `.ci/run` of commit 150d1bd (clean clone, empty HOME, 8-core 2.0 GHz Xeon) took 2174 s and 265 CPU-minutes (263.1 user, 1.8 system). Its full-chain runs took 206.5 CPU-minutes for 428 us, 29 CPU-seconds a microsecond: step 72.3, levels 71.9, ripple 43.5, psrr 13.6 and power 5.2, with the same decks as the run of 1f6502b. Everything else took about 58.5 CPU-minutes: the model bench 18.6 (36.4 before), atest 8.1, unit_match 3.8, ota_loop 3.3, the flow 2.4, the driver bench 2.2, model_biquad 1.3 (3.1), the clock bench 1.1 (3.1), the planted faults 12.9 (small_boost_cap 5.1, weak_pulldown 2.9, swapped_driver_sizes 2.5, small_damping_cap 2.4), the drawn array's configuration 4.3, and the build and pytest the rest. small_damping_cap moved biquad_q to 1.163 to 1.182 at the five corners, in 12 to 19 CPU-seconds a corner. Every figure of the results table (doc/results.md, every row at every corner) equals that of the run of 1f6502b except model_agreement and nonoverlap, whose figures are in the table above. `signoff/ranked_vset.toml` ended SIGNOFF OPEN with the two listed driver faults, and `signoff/unit_array.toml` SIGNOFF PASS. Every part of the budget is met: 36 of 60 minutes, 265 of 320 CPU-minutes, 206.5 of 240 CPU-minutes and 428 of 450 us for the decks, and 58.5 of 80 CPU-minutes for everything else, so a run 15% slower, as that of f414130 was, would still fit.
- **The sixth whole run.** The `.ci/run` of commit f1c87a3, which changed only comments and documents after 150d1bd, took 2068 s and 247 CPU-minutes (245.2 user, 1.8 system) on the same kind of machine: 189 CPU-minutes for the full-chain runs (26.5 CPU-seconds a microsecond) and about 58 for everything else. Every figure of the results table equals that of the run of 150d1bd, and both configurations ended as there.
- **The whole run with the model's two block runs.** The `.ci/run` of commit f774d8e, the first with the PH1 window and PH2 settling runs in the model, took 2485 s and 284.3 CPU-minutes (282.5 user, 1.8 system), against 2279 s and 244.5 CPU-minutes for 11c29e3. The model bench took 280 to 315 CPU-seconds a corner (25 CPU-minutes at five corners) and model_biquad 55 to 81, so the model, model_biquad and the small_damping_cap fault, which reruns model_biquad at the five corners, add about 15 CPU-minutes between them. The rest of the rise was not split by bench. The budget's 320 CPU-minutes and 60 minutes still hold.

## Behavioural model

- **The clock timing deck took 58 CPU-seconds** with a 0.1 ns step over 1.3 us. The model needs the phase widths and the PH2 delay to a nanosecond or so, so the deck now runs one cycle (0.8 us) on ngspice's own step, in 19 CPU-seconds at tt.
- **The transistor step is cut to 20 us.** The step lands at 2.5 us and the final level is the mean over the last 2 us, about 15.5 us after the step, while the envelope of the Q 0.69 response still decays with about 2.2 us. On the model at tt the cut moves the settling time from 12.30 us (a run 30 us past the step) to 12.50 us. The transistor figure and the model's are read over the same windows, so the cut enters both alike.
- **The model leaves out the switches' charge.** On the transistors it lifts VSET by 1.1 mV at level 0 and 0.3 mV at level 8 at tt (0.3013 V and 0.6999 V against the model's 0.3003 V and 0.6996 V), 0.2% of the step, which the settling comparison takes as a small change of the band.
- **The settling terms are small.** At tt the DAC node settles with 2.1 ns in a 240 ns PH1, and the first integrator with 31 ns (OTA and switches) in a 240 ns PH2, which leaves 4e-4 of each move; the second leaves 4e-6. The model keeps these terms, but at these values the biquad's response is set by its capacitor ratios.
- **The block decks are plain files, and a .param moves their last bit.** The model bench's block simulations are the decks in benches/model, and the bench writes what it derives between them (the level-8 current and levels, the phase widths, the level-0 rest, the capacitor sizes) to conditions.spice in its run folder. ngspice hands a .param to the device as numparam's 17-digit text, which its parser can read one unit in the last place away from the same number written out: the clock deck at ss_hot gives ph1_s = 230.6717 ns with `Vout2 out2_src 0 0.751174241` and 230.6671 ns with `{0.751174241}`, and the transistor step at tt settles in 13.5240 or 13.5233 us with its .ic values written out or in braces. The clock transient and the step carry that bit to about 2e-5 and 5e-5 of their figures, settle_error_pct at tt from 0.0317% to 0.0263%; the OTA gains moved by about 1e-6, filter_ohm at ss_hot by 2e-10, and the capacitances, unit currents, switches and noise not at all. Each old deck with only those numbers put in braces gives the new figures to the last digit, so the decks did not change; a difference of that size between two runs is the solver's, not the design's.

### First integrator with correlated double sampling

The model now follows the CDS first integrator. In ph1 OTA1 is in unity gain on SUM1 and OUT1 floats while CC is switched onto it, so OUT1 keeps a share (CI1(1+1/A1) + CL1 + Cwire) / (CI1 + CL1 + Cwire + CC) of its distance from VCM, 0.896 at every corner. OUT1 starts ph2 from that shared level, so the unsettled part of the first integrator's move keeps the shared level and not the old OUT1. The OUT1 wire (20 fF) is read from biquad_wire in netlist/biquad.spice. The DC set-point does not depend on the share.

- The network takes an input offset for each OTA (default zero), and `biquad.offset_gains` gives each one's gain to VSET at DC. With A1 and A2 at infinity, OTA2's gain is (CD + CI1(1 - share)) / (share CFB), about 2.0, and OTA1's falls to order Csum / (A1 CFB). Without the CDS it was Csum / CFB.
- OTA1's broadband noise sampled in ph1 is a term of its own. The deck `ota1_noise` holds the network in ph1, with OTA1 from netlist/ota.spice in unity gain through the OA1-SUM1 switch, and integrates the noise on SUM1 from 1 kHz to 10 GHz. At tt the whole noise on SUM1 is about 16 nV/rtHz from 1 to 30 MHz and 0.3 nV/rtHz at 10 GHz, and 94% of its power lies below 1 GHz. The switches and rdac are left out of the figure, because noise.py already draws their sampled noise as kT/C. This is an estimate from .noise, which has no clocked analysis.
- Each sample vn is taken as a voltage on SUM1 when PH1 opens. It leaves (Csum - CI1^2/Ctot1) vn in the first integrator (1.22 pF times vn with the typical caps) and lifts the floating OUT1 by CI1/Ctot1 vn, which CC carries into SUM2 as 73 fF times vn.
- The switches are grouped by their phase as well as their nets. B1 now joins SUM1 in both phases, so the old (plate, port) key would have put both gates into one group and measured them in parallel. The old grouping also refused a switch between two ports, which OA1-SUM1 and OA1-OUT1 are. Both were found by reading the code, before any run.
- OTA1's gain and UGF are still read in ph2 with the real load, now on OUT1 behind the OA1-OUT1 switch (19.3 MHz at tt).

The results below come from `signoff sim signoff/ranked_vset.toml model_biquad --corner CORNER` at each corner and from the model bench at tt and ff_hot. They were not part of a sign-off run.

| corner | biquad_q | biquad_f0_khz | ota1_sampled_noise_uv | OTA2 offset gain | OTA1 offset gain |
| --- | --- | --- | --- | --- | --- |
| tt | 0.6934 | 98.64 | 146.1 | 1.998 | 7.6e-5 |
| ss_cold | 0.7012 | 96.11 | 169.0 | 2.023 | 5.2e-5 |
| ss_hot | 0.6951 | 97.90 | 181.4 | 2.005 | 2.5e-4 |
| ff_cold | 0.6937 | 98.69 | 121.1 | 1.997 | 5.0e-5 |
| ff_hot | 0.6935 | 98.68 | 162.1 | 1.997 | 3.8e-4 |

The model bench gives:

| corner | settle_error_pct | settle_us | model_settle_us | sndr_db | CPU-seconds |
| --- | --- | --- | --- | --- | --- |
| tt | 2.28 | 12.785 | 12.493 | 57.73 | 235 |
| ff_hot | 4.73 | 13.019 | 12.404 | 55.80 | 209 |

We met these failures:

- **The noise run had no input source.** ngspice's `noise` needs a source with an AC value, and VCM's has none ("Noise input source vvcm has no AC value"), so the run ended without its noise2 plot. The deck now has its own reference source, which drives nothing.
- **ngspice's noise total of each device is wrong for the kit's compiled models.** For OTA1's M5 the device total read 7.06e5 against 7.06e-5 V for its channel noise alone. The bench sums the noise of each source instead, and raises unless that sum is within 5% of onoise_total (161.97 against 162.11 uV at tt). OTA1's 146 uV at tt is 73% channel noise and 25% the PSP model's induced gate noise (igig) in power, with 1% flicker above 1 kHz.
- **The sampled OTA1 noise costs about 4.5 dB of SNDR.** At tt sndr_db is 57.73 dB with the term and 62.29 dB without it, and at ff_hot 55.80 and 59.85 dB (the model alone on each corner's model_biquad parameters, seed 1). The stretch row misses at tt as well now. OTA1's ph2 noise, which the sample at the end of ph2 also holds, is not in the model yet.
- **The planted fault small_damping_cap no longer applied.** Its patch changed CD's side from 16.28 um, and CD is now 13.72 um. It now sets 10.38 um, 57% of the area as before. On the model with each corner's parameters and CD scaled to match, Q is 1.01 to 1.02. The fault was not run through signoff.

### Sampled noise of the first integrator

The sndr row (60 dB) missed at every corner we ran once CS1 was in. The block runs of commit 830ab74 give 57.01 dB at tt and 54.85 dB at ff_hot with OTA1's sampled noise, and 62.29 and 59.85 dB without it. Each OTA1 sample vn leaves Cq vn in the first integrator, where Cq = Csum - CI1^2/Ctot1 is exactly the load that SUM1 puts on OTA1 in ph1. When vn is set by that load, the charge grows as the square root of Cq, and CS1 had raised Cq from 1.24 to 1.74 pF. The branches' kT/C alone misses at ff_hot, so the circuit needs larger branch capacitors as well as less charge from OTA1.

Each figure below is `chain.sndr` with seed 1 on the parameters.json of `signoff sim signoff/ranked_vset.toml model_biquad --corner CORNER`, and the phase margins come from `signoff sim signoff/ranked_vset.toml ota_loop`. None of this was a sign-off run. OTA1's noise is an estimate from .noise, because ngspice has no clocked noise analysis.

**Attempt 1: CL1 on OA1, CS1 removed, CD 162 fF.** CL1 (1 pF) now sits on OTA1's output. In ph1 it loads OTA1 beside SUM1 and leaves no charge on SUM1, and OUT1 floats with CI1, CC and its wire only. Its share falls from 0.896 to 0.785, Cq falls to 0.83 pF, and CD is cut from 285 fF (13.72 um) to 162 fF (10.34 um) to keep the poles at 0.78 +- 0.17j. The model takes CL1 on OA1. OUT1 starts ph2 from its ph1 level shared with CL1, which only matters for the part that the first integrator leaves unsettled. The small_damping_cap fault now sets CD to 7.81 um (57% of the area as before), which gives Q 0.87 on the model at tt and ff_hot. The fault was not run through signoff.

| corner | biquad_q | biquad_f0_khz | ota1_sampled_noise_uv | sndr_db | model_settle_us | worst phase margin |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.6914 | 98.62 | 126.3 | 61.37 | 12.505 | not run |
| ff_hot | 0.6924 | 98.67 | 149.7 | 58.99 | 12.410 | not run |
| ss_cold | not run | not run | not run | not run | not run | 63.6 deg (OTA1 in ph2), 66.8 deg in ph1 |
| ff_cold | not run | not run | not run | not run | not run | 71.9 deg (OTA1 in ph1) |

The attempt fails at ff_hot. OTA1's noise now costs about 0.9 dB, and the rest is the branches' kT/C, which this change does not touch. OTA1's vn rose from 113 to 126 uV at tt, although its ph1 load grew. The charge it leaves still fell because Cq fell. The OUT1 dummies were sized for the old 1.93 pF on OUT1, and OUT1 now holds 0.93 pF, so the residual kick of the OA1-OUT1 gate on OUT1 may be twice as large. COFF's 1.4 fF trim was left as it was, and the set-point and transistor step benches were not run.

**Attempt 2: every switched capacitor 1.6 times larger, B2 gates at the B1 size.** On top of attempt 1, CIN, CFB and CC go from 200 to 320 fF (14.56 um), CI1 from 710 fF to 1.14 pF (27.46 um), CI2 from 470 to 752 fF (22.34 um) and COFF to 161.5 fF (10.32 um), which keeps its 1.3 fF charge trim. CD is set again for the poles, at 256 fF (13.0 um), because the fixed OUT1 wire moves the share to 0.783. CL1 and CL2 stay at 1 and 2 pF. On the model the factor cuts the branches' kT/C by 2 dB, and OTA1's noise falls less, because its vn barely drops while Cq grows with the branches. With the B2 gates kept at 0.5/0.65 um, their 51 kohm at ss_cold left a slow first integrator in the model and biquad_q fell to 0.618 (f0 94.2 kHz), a miss. B2 now has B1's 1/1.3 um, and the worst transfer gate is B1 at 24 kohm. The small_damping_cap fault now sets CD to 9.81 um, which gives Q 0.85 to 0.87 on the model at tt, ss_cold and ff_hot. The fault was not run through signoff.

| corner | biquad_q | biquad_f0_khz | ota1_sampled_noise_uv | sndr_db | model_settle_us |
| --- | --- | --- | --- | --- | --- |
| tt | 0.6920 | 98.62 | 120.2 | 62.99 | 12.503 |
| ss_cold | 0.6773 | 97.83 | 120.9 | 64.69 | 12.818 |
| ss_hot | 0.6859 | 98.27 | 155.6 | 62.63 | 12.760 |
| ff_cold | 0.6927 | 98.67 | 97.5 | 63.00 | 12.381 |
| ff_hot | 0.6925 | 98.66 | 140.6 | 60.66 | 12.413 |

The stability bench gives a worst margin of 62.9 degrees at ss_cold (OTA1 in ph2, 69.4 in ph1) and 77.0 degrees at ff_cold (OTA1 in ph2, 78.5 in ph1). It was not run at tt, ss_hot or ff_hot. Every corner reaches 60 dB on the model, with 0.66 dB to spare at ff_hot, and a single seed. Q at ss_cold sits 0.027 above its limit, lower than the 0.70 of attempt 1's sizes, because B1's gates now carry 1.6 times the charge. OTA1 and OTA2 drive more in ph2 (OTA1's UGF falls from 19.9 to 16.1 MHz at tt). The B2 gates inject twice the charge on SUM2, and CFB's branch kicks OUT2 1.6 times harder into the unchanged CL2. Neither the set-point bench nor the transistor step was run on these sizes, so the set-point and the settle_error_pct row are open.

The model bench (`signoff sim signoff/ranked_vset.toml model --corner tt`) was run on both attempts afterwards. It gives sndr_db 61.37 dB and settle_error_pct 2.21% for attempt 1, and 63.00 dB and 2.17% for attempt 2. The transistor step, however, shows a set-point shift that neither attempt had tested. VSET rests at 0.3067 V and 0.7109 V at levels 0 and 8 with attempt 1, and at 0.3052 V and 0.7074 V with attempt 2, against 0.3013 V and 0.6999 V before CL1 moved. We take this as the charge of the OA1-OUT1 gate and its dummies, which now lands on a smaller OUT1, and in attempt 2 also the wider B2 gates. The step bench and its function rows (5 mV tracking) were not run, and COFF and the dummies have not been trimmed again, so neither attempt can be taken before that is done.

**Attempt 3: COFF trimmed again, on top of attempt 2.** First we ran the set-point bench on attempt 2 at tt (`signoff sim sweeps/systematic.toml setpoint --corner tt --at level=0` and a scratch copy of the same deck at level 8 that also saves the network's nodes; runs in /tmp/sndr-sp0 and /tmp/sndr-diag/l8). It reads 7.03 mV at level 0 and 7.49 mV at level 8, with drifts of -0.20 and +0.24 mV, so the shift is a constant charge of about 2.3 fC on SUM1 (7.25 mV on CFB's 320 fF) and only about 0.5 mV of it depends on the level. We read the 3 mV between levels in the model bench's transistor step as an effect of that bench, not of the circuit, from its deck and without running it again. The bench starts the transistors at the model's level-0 rest state, which has no gate charge, and reads level 0 over 1.5 to 2.5 us, while VSET is still on its way to a rest 7 mV higher. Level 8 is read 15.5 us after the step, where VSET has settled. At both levels SUM1 ends each phase 0.08 mV above VCM, and at level 8 every node has settled by the end of each phase (OUT1 ends ph2 0.72 mV below VCM and moves 0.09 mV from there to the end of ph1). The node waves at level 0 were not kept, so the OA1-OUT1 gate, OUT1's swing and the gain are cleared only at level 8. We did not trace the 0.5 mV that depends on the level. Two terms of the bench move with the level in opposite directions. CIN's charge raises the DAC node's mean (2.05 mV at level 0 with no bench current), while CIN samples the node once it has settled. At level 8, OUT2 ends ph2 0.57 mV above its mean, because CFB's bottom plate, precharged to VCM, pulls OUT2 down at the start of each ph2.

The constant charge comes from the end of ph1. When PH1E falls, SUM1 and OUT1 drop together by 10.8 and 10.6 mV (level 8, 23.76 us), and OA1 with CL1 rises by 5 mV. SUM1 then floats on CI1 to OUT1. OUT1 now holds only its 20 fF wire, the gates' junctions and CC behind a floating B2, where before it held CL1's 1 pF and SUM1 held CS1's 500 fF. So the channel charge of the OTA1 gates, the B1 gates and the SUM1 dummies now moves a light SUM1-OUT1 pair, and a different share of it reaches CI1 when OTA1 restores SUM1 in ph2. We did not run each gate on its own, so the bench has not split the charge between those gates.

COFF goes from 10.32 to 10.19 um (161.5 to 157.4 fF), which takes back about 2.4 fC at tt. Nothing else changes. COFF now sits 2.8 fF under half of CFB, so against the ideal half unit the gates leave 1.7 fC, of the opposite sign to the 0.85 fC of the first trim (commit 830ab74). The set-point bench at tt (`--at level=4`, then `--at level=0,8`, runs in /tmp/sndr-sp3a and /tmp/sndr-sp3b) reads:

| level | attempt 2 (mV) | attempt 3 (mV) | attempt 3, drift (mV) |
| --- | --- | --- | --- |
| 0 | 7.03 | -0.47 | -0.20 |
| 4 | not run | -0.40 | 0.01 |
| 8 | 7.49 | -0.02 | 0.24 |

The model and the stability bench on attempt 3 (each figure is `chain.sndr` with `numpy.random.default_rng(1)` on the parameters.json of `signoff sim signoff/ranked_vset.toml model_biquad --corner CORNER`, and the margins come from `signoff sim signoff/ranked_vset.toml ota_loop --corner CORNER`):

| corner | biquad_q | biquad_f0_khz | ota1_sampled_noise_uv | sndr_db | worst phase margin |
| --- | --- | --- | --- | --- | --- |
| tt | 0.6920 | 98.62 | 120.2 | 63.01 | not run |
| ff_hot | 0.6925 | 98.66 | 140.7 | 60.68 | not run |
| ss_cold | not run | not run | not run | not run | 62.8 deg (OTA1 in ph2), 69.4 in ph1 |
| ff_cold | not run | not run | not run | not run | 77.0 deg (OTA1 in ph2), 78.4 in ph1 |

Attempt 3 meets the set-point aim at tt only, within 0.5 mV at levels 0, 4 and 8, and keeps sndr at 60 dB or more at tt and ff_hot, with 0.68 dB to spare at ff_hot and a single seed. OTA1's noise is an estimate from .noise. The trim only cancels the charge at tt. The gate charge follows VDDD and the corner, so a COFF trim does not hold at every corner the way a dummy that cancels the charge would. At level 4 the set-point bench reads +3.10 mV at ff_cold (drift 0.01 mV, /tmp/sndr-sp3c) and -4.09 mV at ss_hot (drift 0.14 mV, /tmp/sndr-sp3d). Both are inside the 5 mV function row, but together they leave little room for the set-point's mismatch sigma of about 2 mV. The corner spread stays open. Its fix is to size the SUM1 dummies for the new split of the gates' charge, or to give OUT1 capacitance again, and we have not tried either.

Not run: the set-point bench at levels 0 and 8 at any corner other than tt, the model bench's transistor step and the full-chain step bench (so settle_error_pct and the 5 mV tracking rows are open), model_biquad and sndr at ss_cold, ss_hot and ff_cold, the stability bench at tt, ss_hot and ff_hot, the set-point under mismatch, and the small_damping_cap fault. We did not resize the SUM1 dummies for the new charge split.

None of the three attempts is landed. Each keeps sndr at 60 dB only with the capacitors 1.6 times larger and CL1 moved, and attempt 3, the only one that also holds the set-point at tt, reads +3.10 mV at ff_cold and -4.09 mV at ss_hot at level 4, which leaves no room for the set-point's mismatch. The landed network is the one of the section Offset cancellation around OTA1, and the sndr row stays on signoff/pending with its figures from the whole sign-off run.

**Attempt 4: attempt 2's capacitors with the dummies sized again, on the PH1 tap.** On the network of commit ce4e0c4 (VSET joined to OUT2 in ph1 only), in a scratch branch, CIN, CFB and CC went to about 320 fF (14.53 to 14.56 um, CIN 0.42% under CFB as a gain trim), CI1 to 1.135 pF (27.46 um), CI2 to 752 fF (22.34 um), CD to 256 fF (13.0 um), COFF to 10.293 um, CL1 (25.7 um) moved onto OA1, CS1 went, CL2 grew to 2.6 pF (41.6 um, because OTA2 in ph2 read 58.9 deg at ff_cold with 2 pF) and the B2 gates took B1's 1/1.3 um. The unity-gain gate became 1.75/1.2145 um with its NMOS dummy at 0.64 of it (1.12 um) and its PMOS dummy at half (0.607 um). The model then needed CL1 placed by its net and a missing CS1 read as zero.

| corner | sndr_db | biquad_q | biquad_f0_khz | ota1_sampled_noise_uv |
| --- | --- | --- | --- | --- |
| tt | 62.80 | 0.6918 | 98.59 | 127.2 |
| ss_cold | 64.79 | 0.6894 | 97.45 | 118.6 |
| ss_hot | 62.51 | 0.6873 | 97.70 | 161.3 |
| ff_cold | 62.78 | 0.6927 | 98.67 | 105.6 |
| ff_hot | 60.44 | 0.6918 | 98.54 | 151.7 |

Each figure is from `signoff sim signoff/ranked_vset.toml model --corner CORNER` on the scratch branch, seed 1 for sndr, and OTA1's noise is an estimate from .noise. Every corner reaches 60 dB and Q stays in 0.65 to 0.75. The stability bench gave 61.5 deg at ff_cold (OTA2 in ph2) and did not solve its operating point at ss_cold, where two smaller scratch decks of the same loop copies gave 63.0 deg. The set-point, however, spreads over 4.31 mV (`signoff sim sweeps/systematic.toml setpoint --at level=0,4,8`): -1.75 mV at ss_hot level 8, +1.78 mV at ff_cold level 8 and -2.53 mV at ff_hot level 8, with every drift under 0.03 mV. No gate size tried moved ff_cold against ff_hot by more than 0.3 mV at level 4 (a larger NMOS dummy, the unity-gain gate at 0.7 of its size, OUT1 dummies 1.5 times larger, a halved B1 ph1 gate), and a level term of -2.4 mV from level 0 to level 8 appeared at ff_hot only, which was not traced. The best COFF would leave +-2.15 mV, against the +-1 mV of the set-point budget, so attempt 4 is not landed either. The full-chain rows (settle, ripple, psrr, function) were not run on it. sndr_stretch stays on signoff/pending with the landed network's figures.
