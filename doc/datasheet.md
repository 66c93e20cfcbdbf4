# ranked-vset datasheet

ranked-vset is a nine-level oversampled reference DAC that sets the VSET input of an on-chip buck converter, in IHP SG13G2 with 1.2 V sg13_lv devices. A 2 MHz stream of codes 0 to 8 selects eight PMOS unit current cells of 10 uA by data-weighted averaging (DWA). Their sum flows into a 5 kohm rppd, so the DAC node spans 0 to 0.4 V. A second-order switched-capacitor low-pass (f0 near 100 kHz, Q near 0.7) with unity gain and a 0.3 V offset follows, and a passive RC outside its loop gives VSET, 0.3 to 0.7 V. The unit switches are driven by low-crossover latch drivers with strong pull-downs and weak gated pull-ups, so both switches of a cell are never off together and the summed current never collapses while the DWA logic switches.

## Block diagram

```
 CODE[3:0] ─►┌──────────┐ ON[7:0]  ┌──────────────┐ GO/GD  ┌──────────────────┐  DAC   ┌──────────────┐   ┌──────────┐
 RST_N ─────►│ dwa (SV) │─────────►│ latch_driver │───────►│ unit_cell ×8     │──┬────►│ sc_network   │──►│vset_filter├─► VSET
 TEST_EN/SEL►│          │ TEST[7:0]│ ×8 (VDDD)    │        │ (VDDA)           │  │     │ 2 × ota      │   └──────────┘
             └────▲─────┘─────────────────────────────────►│ dump ► VSS/ATEST │ rdac   └──────▲───────┘
                  └──── CLKL ◄──── clock_gen ◄── CLK        └───────▲──────────┘ 5 kohm  PH1/PH2, VCM 0.6 V
 IREF 10 uA ─────────────► bias_mirror ── VBP, VBPC ────────────────┘    VBN, VBNC, VBPO, VBPCO ──┘
```

## Pins

| pin | kind | range | use |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | bias, unit cells, OTAs |
| VDDD | supply | 1.08 to 1.32 V | DWA logic, latch drivers, clock generator, switch gates |
| VSS | ground | 0 V | one ground for both supplies |
| IREF | input | 10 uA, sunk | bias reference |
| VCM | input | 0.6 V | OTA reference and offset branch |
| CLK | input | 2 MHz, 50% | phases, logic clock and latch timing |
| RST_N | input | active low | pointer to 0, every unit to its dump |
| CODE[3:0] | input | 0 to 8 | level; 9 to 15 are taken as 8 |
| TEST_EN, TEST_SEL[2:0] | input | static | steer unit TEST_SEL to ATEST |
| ATEST | analog | held at 0.2 V | one unit's current in test mode |
| VSET | output | 0.3 to 0.7 V | drives a MOS gate, 0 to 2 pF and up to 1 nA |

## Operating conditions

| condition | range |
|---|---|
| VDDA, VDDD | 1.08 to 1.32 V, independent |
| temperature | -40 to 125 C |
| IREF | a 10 uA sink that stays out of saturation down to 0.6 V below VDDA, with at most 1 pF from the pin to VSS |
| VCM | 0.6 V from a source of 50 ohm or less |
| CLK | 2 MHz, 50% duty cycle, VDDD swing |
| CODE | changes at the falling edge of CLK |
| VSET load | 0 to 2 pF, under 1 nA |

More capacitance on the IREF pin carries VDDA ripple into the unit currents, because the pin follows VDDA and the capacitance draws its current from the reference: with 3 pF the psrr row reads 28.29 dB at tt, under its 30 dB. With 1 pF it reads 36.55 dB or more at every corner, and with nothing on the pin 35.03 dB or more (doc/iref.md, `make iref` on commit 1a9fd27, schematic with the extracted array). A value between 0 and 1 pF was not run; since each tone at VSET is the sum of the supply's own path and a part in proportion to the capacitance, it should read no less than the worse of the two ends.

The five corners of every table pair the process with the supply and temperature: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 125 C), with the resistor, capacitor and bipolar models at their worst or best case to match. doc/crossed.md gives the shortest benches at the crossed corners and ripple and psrr at two of them (`make crossed` on commit 8f551b4, schematic with the extracted array). The stability bench reads 58.73 deg at ss_cold_bcs, under its 60 deg, and 61.81 deg or more at every other crossing.

## Figures

Every row of the specification and of the project, as judged by `signoff run signoff/ranked_vset.toml`. The column "from" says what was simulated: the model (the behavioural model in Python, its parameters taken from block simulations of the same corner), the schematic (transistor level, with estimated wire loads), the schematic with the unit array extracted from its layout (capacitance only), the RTL (Icarus) or the routed logic (OpenROAD, timed with a 5% derate). unit_sigma is also judged on the drawn array alone by `signoff run signoff/unit_array.toml`, with its DRC and LVS.

<!-- figures: made by scripts/datasheet.py -->
From `signoff run signoff/ranked_vset.toml, in the .ci/run of commit 6816ffe`. Least and greatest are over the corners at which the row is judged (tt, ss_cold, ss_hot, ff_cold, ff_hot unless the row names fewer), or over the 30 fixed-seed mismatch samples at tt for a row with samples, whose typical value is then their mean. A stretch row gates nothing.

| row | figure | limit | least | typical | greatest | status | from |
|---|---|---|---|---|---|---|---|
| ripple | ripple.vset_ripple_mv | at most 3 mV | 1.38 | 1.408 | 2.192 | met | schematic, extracted array |
| settle | step.settle_us | at most 20 us | 10.63 | 13.59 | 14.01 | met | schematic, extracted array |
| psrr | psrr.psrr_db | at least 30 dB | 35.03 | 37.25 | 40.4 | met | schematic, extracted array |
| unit_sigma | unit_match.unit_sigma_pct | at most 0.5 % | 0.07572 | 0.1939 | 0.293 | met | schematic, extracted array |
| atest | atest.atest_error_pct | at most 0.2 % | 0.001455 | 0.002523 | 0.003744 | met | schematic, extracted array |
| inl | levels.inl_mv | at most 2 mV | 0.1217 | 0.4353 | 1.129 | met | schematic, extracted array |
| power | power.power_mw | at most 0.4 mW | 0.2421 | 0.2421 | 0.2421 | met | schematic, extracted array |
| sndr (stretch) | model.sndr_db | at least 60 dB | 54.76 | 56.96 | 58.06 | missed | model |
| function_typ | step.vset_error_mv | at most 10 mV | 0.8794 | 0.8794 | 0.8794 | met | schematic, extracted array |
| function | step.vset_track_mv | at most 5 mV | 0.6164 | 1.891 | 2.802 | met | schematic, extracted array |
| stability | ota_loop.phase_margin_deg | at least 60 deg | 61.41 | 63.94 | 65.89 | met | schematic |
| model_agreement | model.settle_error_pct | at most 15 % | 0.02625 | 0.02625 | 4.087 | met | model |
| logic_bench | logic.failures | at most 0 | 0 | 0 | 0 | met | RTL |
| logic_reset | logic.unknown_outputs | at most 0 | 0 | 0 | 0 | met | RTL |
| slack_slow | flow.slack_slow_ns | at least 0 ns | 0.8773 | 0.8773 | 0.8773 | met | routed logic |
| slack_fast | flow.slack_fast_ns | at least 0 ns | 0.2502 | 0.2502 | 0.2502 | met | routed logic |
| routed | flow.route_violations | at most 0 | 0 | 0 | 0 | met | routed logic |
| crossover | driver.both_off_ns | at most 0 ns | 0 | 0 | 0 | met | schematic, extracted array |
| atest_corners | atest.atest_error_pct | at most 0.2 % | 0.000849 | 0.001246 | 0.04997 | met | schematic, extracted array |
| filter_tau_unloaded | vset_filter.tau_unloaded_us | at least 0.3, at most 0.6 us | 0.3071 | 0.3823 | 0.4716 | met | schematic |
| filter_tau_loaded | vset_filter.tau_loaded_us | at least 0.3, at most 0.6 us | 0.3974 | 0.4835 | 0.5852 | met | schematic |
| nonoverlap | clock.nonoverlap_min_ns | at least 2 ns | 3.033 | 4.728 | 8.001 | met | schematic |
| biquad_q | model_biquad.biquad_q | at least 0.65, at most 0.75 | 0.6829 | 0.6928 | 0.6936 | met | model |
<!-- end of figures -->

The noise in the SNDR figure is an estimate from the model's kT/C terms, drawn as seeded samples for every switched capacitor at the corner's temperature. ngspice has no periodic noise analysis, and its devices are silent in a transient run, so no transistor run gives the noise of the clocked circuit.

## Curves

The transistor curves are the tt runs of the whole run named above (schematic with the extracted array), drawn by scripts/datasheet_plots.py. The model's spectrum is from `make model-records`, and the layout plot from `make layout-png`.

![VSET step](vset_step.png)

VSET, the DAC node and both integrator outputs for a step from level 0 to level 8 at 9 us. The run starts with the biquad 10 mV below level 0.

![VSET ripple](vset_ripple.png)

VSET and OTA2's output about their mean on a level-4.5 stream (codes 4 and 5 alternating) with the DWA running. The OTA2 output carries the kick of the sampling branches at each PH2, which the RC removes.

![PSRR tones](psrr_tones.png)

The spectrum of VSET with 50 mV at 1.5 MHz on VDDA and code 4, through a Hann window from 1 to 7 us. The marked points are the tones at 1.5 MHz and at its 0.5 MHz alias, with their rejection.

![DAC-node levels and INL](dac_levels.png)

The DAC node through the nine levels, each held eight cycles, and the distance of each level's mean from the endpoint line.

![Model spectrum](model_spectrum.png)

The model's output spectrum for a second-order modulator stream, with the in-band SNDR over 10 kHz.

![Drawn unit array](unit_array.png)

The unit array as drawn by `layout/unit_array.tcl`: 32 M1 segments in a 4 by 8 common centroid inside a ring of dummies, and eight identical unit slices below.

## Modes

| mode | pins | behaviour |
|---|---|---|
| normal | RST_N high, TEST_EN low | at each rising CLKL edge, units p to p+n-1 (mod 8) turn on for level n, and p becomes p+n mod 8; codes 9 to 15 act as 8 |
| reset | RST_N low | the pointer and every unit_on and unit_test bit clear at once, without a clock; the units go to their dumps when the latches next open in PH1, and the hold switch holds VSET near VSS from reset until 48 clock cycles after RST_N rises, when VSET rises through its RC to the biquad's output |
| test | TEST_EN high | unit TEST_SEL is taken out of the DWA set and its current is steered to ATEST, which the tester holds at 0.2 V; the other seven units go on as in normal mode, so the DAC node carries one unit less whenever the pointer would have picked the unit under test |

The logic is judged by `signoff run` on the RTL: a self-checking Icarus bench drives every code from every pointer position, random streams, reset mid-stream and test mode changing while running, and compares every cycle with the model's DWA rule; a reset test checks that no output is unknown after reset, before the first clock and from any state.

## Timing

| event | time in the 500 ns cycle |
|---|---|
| CODE changes | falling edge of CLK |
| PH1 ends, the DAC node is sampled | rising edge of CLK plus about 15 ns |
| PH2 and CLKL rise, DWA registers update | rising edge of CLK plus 12 to 36 ns over the corners (20 ns at tt) |
| PH2: transfer, OTA2's output updates | until the falling edge of CLK |
| PH1: latches open, units switch, DAC node settles | from the falling edge of CLK plus the non-overlap (at least 3 ns) |

The units switch one cycle after CODE changes, and VSET starts to move about 1.3 us after a code change. The clock figures are from `signoff sim` of the clock bench at the five corners (schematic), the latency from the step bench at tt.

## Power-up and supply sequencing

The two supplies may come up in either order, and RST_N must rise after both are valid. From reset until 48 clock cycles (24 us) after RST_N rises, the logic holds every unit on its dump, whatever CODE does, and a switch holds VSET near VSS. Then the units follow CODE and VSET rises through its RC to the biquad's output. We ran the whole chain with the product logic at tt, ss_cold and ff_hot in both orders, with code 8 at the pins from the start. The supply that comes first ramps at 0 us, the other at 6 us, and RST_N is released 1 us after the second. IREF, VCM and ATEST follow VDDA, while CLK, RST_N and CODE follow VDDD.

<!-- sequence: made by scripts/datasheet.py -->
From `signoff sim sweeps/sequence.toml` at tt, ss_cold and ff_hot (`make sequence` on commit 20da743, runs in `build/sequence/runs`), schematic with the extracted array, code 8, 2 pF on VSET, the product logic with its start-up interval of 48 cycles. The second supply ramps 6 us after the first and RST_N rises 1 us after it.

| figure | tt, VDDA first | tt, VDDD first | ss_cold, VDDA first | ss_cold, VDDD first | ff_hot, VDDA first | ff_hot, VDDD first | unit |
|---|---|---|---|---|---|---|---|
| VSET, mean while one supply is absent | 0.4811 | 6.818e-06 | 0.0002109 | 4.231e-06 | 0.5741 | 2.898e-05 | V |
| VSET, highest while one supply is absent | 0.5991 | 0.000415 | 0.0003017 | 0.0002382 | 0.5908 | 0.0006022 | V |
| DAC node, mean while one supply is absent | 0.436 | 2.444e-05 | 0.4812 | 2.058e-05 | 0.3826 | 3.447e-05 | V |
| DAC node, highest while one supply is absent | 0.9489 | 0.02364 | 0.8767 | 0.01674 | 0.6876 | 0.0329 | V |
| VDDA current while one supply is absent | 210 | 0.0003525 | 207 | 0.0001101 | 210.9 | 0.0003061 | uA |
| VDDD current while one supply is absent | -0.02716 | 3.602 | 0.0008305 | 3.028 | -17.68 | 6.597 | uA |
| DAC node leaves level 0, from the release of RST_N | 24.52 | 24.52 | 24.53 | 24.53 | 24.52 | 24.52 | us |
| VSET, highest while the start-up interval holds level 0 | 0.02915 | 0.04264 | 0.01596 | 0.02464 | 0.03772 | 0.05694 | V |
| VSET, highest in the level 0 to 8 step after the interval | 0.7069 | 0.7069 | 0.7415 | 0.7415 | 0.6745 | 0.6745 | V |
| VSET, highest after RST_N is released | 0.7069 | 0.7069 | 0.7415 | 0.7415 | 0.6745 | 0.6745 | V |
| Bound (step peak plus 5 mV) less the highest VSET after RST_N | 5 | 5 | 5 | 5 | 5 | 5 | mV |
| VSET within 2 mV of its final value, from the release of RST_N | 38.02 | 38.02 | 38.03 | 38.03 | 37.76 | 37.76 | us |
| VSET, final (code 8) | 0.7004 | 0.7004 | 0.7369 | 0.7369 | 0.6684 | 0.6684 | V |
<!-- end of sequence -->

![Supply sequencing](sequence.png)

- **VDDA up, VDDD absent.** The DAC node rests near 0.43 V (0.38 V at ff_hot), which is the whole array current in rdac, and at tt rises to about 0.94 V for a moment while the bias mirror starts. With VDDD absent the latch drivers cannot raise either switch gate of a unit, and the dump steering, gated from VDDD, stays off. The clock is stopped, HOLD has no supply, and the biquad holds whatever it last took in, so VSET can drift as high as 0.6 V (0.599 V at tt, 0.591 V at ff_hot, under 1 mV at ss_cold). A converter that follows VSET in this state regulates to the wrong level, so it must stay disabled until VSET is valid. VDDA draws 207 to 211 uA. Current flows from the circuit into the unpowered VDDD rail: 27 nA at tt and 17.7 uA at ff_hot.
- **VDDD up, VDDA absent.** Nothing flows in the analog blocks and VSET stays at ground (1 mV at most). VDDD draws 3.0 to 6.6 uA for the clock generator and the logic.
- **Both up, RST_N released.** The hold switch holds VSET near VSS from reset through the start-up interval, so the integrators' own start-up from the state that the supply ramps left never reaches it. VSET stays under 43 mV in the four runs at tt and ss_cold, and rises higher at the fast, hot corner: 38 mV at ff_hot with VDDA first and 57 mV with VDDD first. The DAC node stays at level 0 for 24.5 us after RST_N is released, and VSET then makes the level 0 to 8 step, which peaks at 0.707 V at tt, 0.741 V at ss_cold and 0.674 V at ff_hot, and settles within 2 mV 37.8 to 38.0 us after RST_N. The step's own peak is the highest VSET after RST_N in every run.

## What was not run

- Noise of the transistor circuit in a clocked run. The SNDR row uses the model's kT/C estimate and OTA1's noise sampled in ph1, which is an estimate from .noise of OTA1 in unity gain.
- Mismatch at other corners and levels. The mismatch rows run 30 fixed-seed samples at tt, and doc/mismatch.md runs them at tt and level 4 and at ss_hot and level 0 only.
- The whole chain extracted. Only the unit array is drawn and extracted; every other block is simulated as a schematic with estimated wire loads.
- Resistance of the drawn array's wiring. The extraction is capacitance only.
- ESD, latch-up and the pad ring. The IP has no pads of its own.
- Supply sequencing at ss_hot and ff_cold; it runs at tt, ss_cold and ff_hot.
- Capacitance on the IREF pin other than 0, 1 and 3 pF, and 3 pF at corners other than tt (doc/iref.md).

## Known limits

- The set-point under mismatch. Over 30 fixed-seed samples, VSET less the DAC node less 0.3 V has a worst sample of -2.11 mV at tt and level 4 (sigma 0.68 mV) and -3.03 mV at ss_hot and level 0 (sigma 0.78 mV), the point of the largest systematic error, against 5 mV for the function row (doc/mismatch.md, `make mismatch` on commit 8f199ab, schematic). The first integrator cancels OTA1's offset by correlated double sampling, and what is left comes mostly from OTA2 (0.374 mV of offset sigma, with a gain of about 1.2 to VSET in the fit of doc/mismatch.md at tt) and from capacitor and switch mismatch.
- The systematic set-point. Without mismatch the set-point bench reads -1.21 to +1.19 mV over the five corners at levels 0, 4 and 8 (doc/systematic.md, `make systematic` on commit f774d8e, schematic), more than the 1 mV that the design budgets for the charges that the switches leave. About 0.6 mV of it either way is the bench reference's own level term, because the DAC node's mean carries the charge that CIN brings back each cycle while the biquad samples the settled node. The rest is a temperature part of about 1.2 mV at 1.08 V from OTA1's unity-gain gate.
- The stretch SNDR misses its 60 dB at every corner on the model, because OTA1's broadband noise sampled in ph1 is counted as well as the kT/C of the branches (doc/results.md). It is reached on the model with the switched capacitors about 1.6 times larger and CL1 on OA1, but that network spread the set-point over 4.3 mV without mismatch, so it is not taken.
