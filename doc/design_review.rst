Design review
=============

The plan was read against the specification before any circuit was built. Its cases were worked out by hand, step by step, and nothing was simulated. A second reading of the plan added case S1, a reading of the landed chain (its netlists, decks and waveforms) added cases B1 to B5, a reading of the revised CI budget added case C3, a reading of the set-point revision (correlated double sampling around OTA1) added cases C1, C2 and C4, and a reading of the landed set-point revision (its netlists, the set-point and sequencing runs and a clean clone's whole run) added cases P1 to P4. Each finding below has its fix and the bench or run that covers it. Where that bench is not built yet, the row says so and the item is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The branches that sample OTA2's output take about 30 fC from VSET at the start of ph2. With VSET driven by OTA2 directly this is an 11 mV step, so ripple reads about 12 mV and level 8 never settles into the 2 mV band.
     - serious
     - VSET is taken from OTA2 through an rppd and cap_cmim RC outside every loop. OTA2's own node carries about 2 pF so it never slews. The ripple budget carries a kick term.
     - ripple and step benches at every corner; ripple also prints ``out2_kick_mv``, the peak-to-peak of OTA2's output.
   * - R2
     - With the damping around OTA2, charge balance puts the first integrator at 0.12 V for level 0. OTA1 clips and VSET rests near 0.40 V instead of 0.30 V.
     - serious
     - The damping sits around OTA1, so its output rests at VCM at DC. Cap spread stays under 1:12.
     - function and function_typ rows (step bench), which also prints ``out1_min_v`` to ``out2_max_v``.
   * - R3
     - Level 0 held for only 8 us before the step leaves the biquad unsettled, so the level-0 average is 6 to 24 mV off.
     - serious
     - Level 0 is held long enough to settle and averaged over its last eight cycles, then level 8 for 20 us. Since case C3 the deck starts from an operating point 10 mV below level 0 (``.ic``) and holds level 0 for 9 us.
     - step bench.
   * - R4
     - With 80 um² of M1 the worst of 30 samples of the 8-unit sigma exceeds 0.5% with about 17% probability.
     - serious
     - M1 is 160 um² in four segments of 10 um by 4 um at gm/Id near 11.
     - unit_sigma row, 30 fixed-seed samples of the unit_match bench.
   * - R5
     - In test mode eight off NMOS paths see 0.2 V. At ff_hot they leak about 4 nA each, 0.3% of a unit.
     - serious
     - Each steering path is two minimum NMOS in series.
     - atest row (30 samples at tt) and the project's atest_corners row at every corner.
   * - R6
     - The PSRR budget used the continuous-time filter and left out the OTA's direct path. Its own terms add to 27 dB.
     - serious
     - RC after OTA2, DAC-node ripple under 8 mV, OTA direct path under 2 mV before the RC.
     - psrr row at every corner.
   * - R7
     - Clocked mismatch benches put CI near 48 minutes.
     - serious
     - unit_match and atest are static: CLK low, latches transparent, one operating point per state within one run. Faults aim at the short driver bench.
     - the CI log's time for the whole run.
   * - m1
     - In ph1 OTA1's feedback factor rises to about 0.95, so its margin is lower than in ph2.
     - minor
     - Both phases are opened.
     - stability row (ota_loop bench, twelve loops).
   * - m2
     - The DWA update shared the sampling edge.
     - minor
     - clk_logic rises with ph2, after ph1e has fallen.
     - ripple bench, with supplies and ground through real impedances.
   * - m3
     - The logic's outputs are unknown before reset, which leaves GO and GD mid-rail.
     - minor
     - Every full-chain bench holds RST_N low for the first two cycles.
     - the full-chain benches (``benches/chain_fixture.spice``).
   * - m4
     - The units switch one cycle after CODE changes.
     - minor
     - Each level is held for nine cycles and averaged over the last eight.
     - levels bench.
   * - m5
     - At ss_cold a switch is off once its gate rises 0.1 V, so a gate-voltage crossover figure would miss the gap.
     - minor
     - ``both_off_ns`` is taken on the two switch currents.
     - crossover row (driver bench) and its planted fault.
   * - m6
     - VSET overshoots to about 0.77 V at ss_hot.
     - minor
     - OTA swing is 0.25 to 0.80 V at 1.08 V and Q stays at 0.75 or below.
     - step bench extremes at ss_hot.
   * - m7
     - The pipeline from CODE to VSET is 1.0 to 1.25 us.
     - minor
     - The settling budget carries it.
     - settle row.
   * - S1
     - The filter's 0.3 to 0.6 us was defined with the 2 pF load attached. A filter with little capacitance of its own passes 3.5 to 4.2 mV of ripple into a 0.2 pF gate, and no bench loaded VSET lightly.
     - serious
     - The time constant must hold for every load from 0 to 2 pF and comes mostly from the filter's own capacitor. Ripple and psrr run with no external load, step and levels with 2 pF.
     - ripple and psrr benches (VSET unloaded), and the project's filter_tau rows (vset_filter bench, 0 and 2 pF).
   * - B1
     - Each OTA holds two gain-boost loops, and the stability bench opened only the two main loops. A boost loop with little margin would show only as a slow doublet in settling or as ringing at a corner no bench visits.
     - serious
     - Each boost amplifier is a leaf of its own, so the loop bench can cut the wire to its cascode gate without a source in the product. All twelve loops are opened in both phases, and the stability row holds the worst of them. No boost loop needed a change (85.5 deg or more).
     - stability row (ota_loop bench, twelve loops) and the planted fault small_boost_cap.
   * - B2
     - No bench measured the clock's non-overlap, so a slip that made the phases overlap would only show as a wrong VSET.
     - serious
     - A clock bench loads clock_gen as in the chain and prints every gap. The project's nonoverlap row holds the least gap to 2 ns.
     - nonoverlap row (clock bench) at every corner.
   * - B3
     - On a 2.0 GHz machine a full-chain deck costs about 47 CPU-seconds for each simulated microsecond, so the 45 us step and 42 us levels decks passed signoff's 30-minute limit for one run and CI ended in a fail.
     - serious
     - patience = 3 in every configuration. The full-chain decks were cut from 711 to 599 us in all, each window shown not to move its figure by more than a tenth of its margin.
     - the CI log's time for the whole run, given in the README.
   * - B4
     - The function rows run without mismatch, and the OTA offsets reach VSET with noise gains of about 4.5 and 2, so a 1 mV input offset is a 4.5 mV error against the 5 mV row.
     - serious
     - A biquad-level bench of VSET minus the DAC node minus 0.3 V, run for 30 fixed-seed samples. The first cut missed (worst of 29 samples -9.12 mV, mostly OTA1's input offset), and three OTA sizings each missed another row (design notes, OTA offset). The first integrator now cancels OTA1's offset by correlated double sampling, and OTA2 has its own sizes (0.374 mV of offset sigma). Every one of the 30 samples now meets the row: the worst is -3.25 mV, with a sigma of 0.86 mV, and the fitted gain from OTA1's input error to VSET fell from 4.39 to 0.18.
     - ``make mismatch``, recorded in doc/mismatch.md; the offset bench (``signoff sim sweeps/ota_offset.toml ota_offset --samples 30``) for each attempt.
   * - B5
     - The locked corners pair slow MOS with low supply and fast MOS with high supply and move the passives with the MOS. Fast MOS at 1.08 V and 125 C gives the OTA its least headroom and gain.
     - serious
     - Each block's shortest bench runs at the crossings that the supply and temperature ranges allow, and ripple and psrr at the two worst. No block stopped working and no row missed at any crossing, so no crossing needed a row of its own.
     - ``make crossed``, recorded in doc/crossed.md.
   * - C1
     - In ph1 OUT1 floats while CC, reset to VCM in ph2, is switched onto it, so OUT1 keeps only 0.896 of its distance from VCM each cycle. With the old capacitors the poles would move to Q 0.54 and OTA2's offset gain would rise from 1.9 to 2.1.
     - serious
     - CD was derived again with the share in the loop (285 fF), and the model carries the share. OTA2's offset gain is 2.0 on the model.
     - the model's biquad_q row at every corner (model_biquad), the settle row and the model's agreement with the transistor step (model bench).
   * - C2
     - With the bottom plates left on SUM1 while OTA1 still closes its loop at the end of ph2, each top switch leaves its channel charge in CI1: about 10 mV at VSET from COFF's switch, and a part that moves by about 13 mV between levels 0 and 8.
     - serious
     - The bottom plates sit on the island B1, joined to SUM1 by gates that open on the early phase, and OTA1's output gate onto OUT1 opens on PH2E too. The gates that are left are paired with half-size dummies, because the NMOS charge follows VDDD, and COFF takes up what remains at tt. The systematic line still spans -1.70 to +1.13 mV over corners and levels, which misses its 1 mV at two corners (design notes, Offset cancellation around OTA1).
     - the function rows at every corner (step bench), and ``make systematic``, the set-point bench without mismatch at levels 0, 4 and 8 at every corner, recorded in doc/systematic.md.
   * - C3
     - The CI budget did not add up: 450 us of full-chain decks at 48 CPU-seconds a microsecond is 360 CPU-minutes, more than the 300 left beside the other 128, and the whole run took 111 minutes on the 2.0 GHz machine against a 120-minute stop.
     - serious
     - The full-chain decks run at reltol 3e-4 with xtrtol 7 (gear), about two thirds of the Newton iterations. step, ripple and psrr start from an operating point with the biquad set by ``.ic``: step 10 mV below level 0, ripple and psrr one update before their steady state, so the decks fall from 599 to 438 us. biquad_q comes from a model bench without the transistor step, which its planted fault reruns. Each figure stayed within a tenth of its margin at tt and at its worst corner (design notes, CI time). The whole run then took 46 minutes and 333 CPU-minutes, of which the decks took 227. atest and unit_match now shunt every node with 1 pS, so that no operating point falls to source stepping; levels and psrr take trapezoidal steps, which their figures allow, and step stops at 27 us, so the decks simulate 428 us. The run of commit 1f6502b took 43 minutes and 292 CPU-minutes, of which the decks took 211 (30 CPU-seconds a microsecond). Everything else took 81 CPU-minutes against its 80. The model bench's transistor step and clock run, and the clock bench, then took the eight latch drivers, which share every net there, as one instance, and the model's unit operating points took the same node shunt. The run of commit 150d1bd took 36 minutes and 265 CPU-minutes, of which the decks took 206.5 (29 CPU-seconds a microsecond) and everything else 58.5, so every part of the budget is met.
     - the time of the whole ``.ci/run`` in the README (wall time, CPU-minutes and CPU-seconds per simulated microsecond, with the machine), and the figure table of the design notes.
   * - C4
     - The set-point plan stated a worst of 30 samples near 2.5 mV, where 1.1 mV of sigma and 1 mV of systematic error give about 3.5 mV, and it understated the cost of the set-point bench.
     - minor
     - The plan states the expected worst case, every one of the 30 samples must meet the function row's 5 mV, and the set-point runs are make targets outside CI.
     - ``make mismatch``, recorded in doc/mismatch.md.
   * - P1
     - With VDDD first and VDDA 6 us later, RST_N released 1 us after that with code 8, VSET peaks at 0.895 V against its final 0.70 V, because the VDDA ramp leaves both integrators far from rest while the clock runs. A buck that follows VSET overshoots its load's highest supply by about 28%.
     - serious
     - dwa holds level 0 for a start-up interval of 48 clock edges after RST_N rises, whatever CODE does, and VSET is held near VSS through it. The interval is a parameter, the product value runs in the logic bench, the reset test, the flow and the sequencing decks, and the steady-state decks run a build with it at 0.
     - the logic_bench row (the interval to the edge after every reset) with the planted fault short_startup; ``make sequence``, both supply orders at tt, ss_cold and ff_hot, recorded in the datasheet's sequencing section. With VDDD first at tt the integrators alone took VSET to 0.812 V during the interval, so a HOLD output of dwa, set by reset and cleared with the first code, now closes a switch from VSET to VSS through the interval, and the logic bench and the reset test check hold at every edge. On commit 20da743 VSET stays under 43 mV through the interval at tt and ss_cold and under 57 mV at ff_hot, and peaks at the step's own peak in all six runs (design notes, Start-up interval).
   * - P2
     - ``make systematic`` read -2.35 to +3.52 mV against the set-point budget's 1 mV line, and the function row read 3.52 mV at ff_hot.
     - serious
     - The temperature part was traced, gate by gate, to the unity-gain gate of OTA1, whose charge left on SUM1 follows OTA1's speed. The gate is now half as large, with its NMOS dummy at 0.56 of it (attempt 1). The part that followed the level was CFB's kick on OUT2, which VSET averaged through the RC, and a transmission gate on PH1 now joins the RC to OUT2 only while OUT2 holds its settled value, with COFF re-centred (attempt 2): -1.21 to +1.19 mV. What is left is the bench reference's own level term (CIN's pumped charge on the DAC node's mean) and about 1.2 mV of temperature part at 1.08 V. Attempt 3, the gate halved again, moved ff_hot by 2.3 mV and cost OTA1's ph1 loop its 60 deg, so three recorded attempts miss and setpoint_systematic stays on ``signoff/pending`` with -1.21 mV (design notes, Systematic set-point over corners and levels).
     - ``make systematic``, recorded in doc/systematic.md, with the bench's windows at 32 to 36 us (drift under 0.02 mV).
   * - P3
     - The set-point under mismatch ran at tt only, where the systematic part is smallest.
     - serious
     - The 30 fixed-seed samples also run at the corner and level with the largest systematic error, read from the runs of ``make systematic``. On the landed network (commit 8f199ab, the same figures as on 79d67cb) that is ss_hot at level 0 (-1.21 mV), where every sample meets 5 mV: the worst is -3.03 mV, with a mean of -1.41 mV and a sigma of 0.78 mV. At tt and level 4 the worst is -2.11 mV (sigma 0.68 mV).
     - ``make mismatch``, recorded in doc/mismatch.md.
   * - P4
     - The stretch SNDR reads 54.85 to 58.28 dB once OTA1's noise sampled in ph1 is counted, and the one sizing that reached 60 dB on the model lost the set-point at ff_cold and ss_hot.
     - minor (stretch row)
     - A fourth attempt, on the PH1 tap of case P2, took every switched capacitor about 1.6 times larger with CL1 on OA1 and the dummies sized again. It reached 60.44 to 64.79 dB on the model with Q 0.687 to 0.693, but the set-point spread over 4.31 mV without mismatch, and no gate size moved the 1.32 V corners' cold against hot part. It is not landed, and sndr_stretch stays on ``signoff/pending`` with the landed network's figures (design notes, Sampled noise of the first integrator).
     - the sndr row at every corner (model bench).
   * - P5
     - The psrr bench left IREF bare; 3 pF there carries VDDA ripple into every unit: 28.3 dB at tt.
     - serious
     - At most 1 pF on IREF, in the operating conditions.
     - ``make iref`` (doc/iref.md): 36.55 dB or more with 1 pF.
