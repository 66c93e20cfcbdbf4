# ranked-vset

ranked-vset is a reference DAC for dynamic voltage scaling. It sets the VSET input of an on-chip buck converter from a 2 MHz stream of nine-level codes, in IHP SG13G2 with 1.2 V sg13_lv devices. Eight PMOS unit current cells of 10 uA, chosen each cycle by data-weighted averaging (DWA), sum into a 5 kohm rppd, so the DAC node spans 0 to 0.4 V. A switched-capacitor biquad (f0 100 kHz, Q 0.69) with unity gain and a 0.3 V offset follows, its first integrator cancelling its OTA's offset by correlated double sampling, and an RC outside its loop gives VSET, 0.3 to 0.7 V. The unit switches are driven by low-crossover latch drivers (strong pull-downs, weak gated pull-ups), so both switches of a cell are never off together.

```
 CODE[3:0] ─►┌──────────┐ ON[7:0]  ┌──────────────┐ GO/GD  ┌──────────────────┐  DAC   ┌──────────────┐   ┌──────────┐
 RST_N ─────►│ dwa (SV) │─────────►│ latch_driver │───────►│ unit_cell ×8     │──┬────►│ sc_network   │──►│vset_filter├─► VSET
 TEST_EN/SEL►│          │ TEST[7:0]│ ×8 (VDDD)    │        │ (VDDA)           │  │     │ 2 × ota      │   └──────────┘
             └────▲─────┘─────────────────────────────────►│ dump ► VSS/ATEST │ rdac   └──────▲───────┘
                  └──── CLKL ◄──── clock_gen ◄── CLK        └───────▲──────────┘ 5 kohm  PH1/PH2, VCM 0.6 V
 IREF 10 uA ─────────────► bias_mirror ── VBP, VBPC ────────────────┘    VBN, VBNC, VBPO, VBPCO ──┘
```

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, operating conditions, every figure over the corners, the main curves, the modes and the supply sequencing.

## Results

Figures at the typical corner (tt, 1.2 V, 27 C) from one whole run of `signoff run signoff/ranked_vset.toml` in a clean clone. The transistor benches simulate the schematic with the unit array extracted from its layout (capacitance only) in every bench that holds it, and the column "from" says what each row simulates. The bench column names the bench that made each figure. `doc/results.md` gives each row at each corner, the datasheet gives least, typical and greatest, and `signoff/pending` lists what is open. Every binding row is met at every corner, and the run ends SIGNOFF OPEN on the two listed driver faults. The stretch row sndr reads 54.76 to 58.06 dB over the corners, under its 60 dB, since the model counts OTA1's noise sampled in ph1 (an estimate from .noise), and gates nothing.

<!-- results: made by scripts/results_table.py -->
From `signoff run signoff/ranked_vset.toml, in the .ci/run of commit 6816ffe`.

| row | figure | limit | tt | bench | from |
|---|---|---|---|---|---|
| ripple | vset_ripple_mv | at most 3 mV | 1.408 | ripple | schematic, extracted array |
| settle | settle_us | at most 20 us | 13.59 | step | schematic, extracted array |
| psrr | psrr_db | at least 30 dB | 37.25 | psrr | schematic, extracted array |
| unit_sigma | unit_sigma_pct | at most 0.5 % | 0.293, 30 samples | unit_match | schematic, extracted array |
| atest | atest_error_pct | at most 0.2 % | 0.003744, 30 samples | atest | schematic, extracted array |
| inl | inl_mv | at most 2 mV | 0.4353 | levels | schematic, extracted array |
| power | power_mw | at most 0.4 mW | 0.2421 | power | schematic, extracted array |
| sndr (stretch) | sndr_db | at least 60 dB | 56.96 (miss) | model | model |
| function_typ | vset_error_mv | at most 10 mV | 0.8794 | step | schematic, extracted array |
| function | vset_track_mv | at most 5 mV | 1.891 | step | schematic, extracted array |
| stability | phase_margin_deg | at least 60 deg | 63.94 | ota_loop | schematic |
| model_agreement | settle_error_pct | at most 15 % | 0.02625 | model | model |
| logic_bench | failures | at most 0 | 0 | logic | RTL |
| logic_reset | unknown_outputs | at most 0 | 0 | logic | RTL |
| slack_slow | slack_slow_ns | at least 0 ns | 0.8773 | flow | routed logic |
| slack_fast | slack_fast_ns | at least 0 ns | 0.2502 | flow | routed logic |
| routed | route_violations | at most 0 | 0 | flow | routed logic |
| crossover | both_off_ns | at most 0 ns | 0 | driver | schematic, extracted array |
| atest_corners | atest_error_pct | at most 0.2 % | 0.001246 | atest | schematic, extracted array |
| filter_tau_unloaded | tau_unloaded_us | at least 0.3, at most 0.6 us | 0.3823 | vset_filter | schematic |
| filter_tau_loaded | tau_loaded_us | at least 0.3, at most 0.6 us | 0.4835 | vset_filter | schematic |
| nonoverlap | nonoverlap_min_ns | at least 2 ns | 4.728 | clock | schematic |
| biquad_q | biquad_q | at least 0.65, at most 0.75 | 0.6928 | model_biquad | model |
<!-- end of results -->

![VSET step at tt](doc/vset_step.png)

The plot is the step bench at tt from the .ci/run of commit 6816ffe (schematic with the extracted array). The run starts from an operating point with the biquad 10 mV below level 0, holds level 0 until 9 us and then level 8. VSET settles to 0.5% in 13.6 us and overshoots to 0.707 V. The spikes on the DAC node are the sampling branch's charge at the start of each PH1, which has decayed long before the sample is taken.

## Layout

![unit_array as drawn](doc/unit_array.png)

The unit array is drawn by `layout/unit_array.tcl`, one Magic script, and signed off on its own by `signoff/unit_array.toml` (DRC, LVS, a capacitance-only extraction, and unit_sigma on the extracted array). The 32 M1 segments sit in a 4 by 8 common centroid (rows ABCDDCBA, EFGHHGFE, EFGHHGFE, ABCDDCBA for units 0 to 7) inside a ring of dummy segments. Below it, each unit is one identical slice: its latch driver and test-select inverter on VDDD above the cascode, switches and dump steering on VDDA, so every unit sees the same COM, DAC and dump wiring. The array is 44222 um² and carries 2.33 pF of wiring capacitance in all (48 fF on the DAC node, 6.7 fF on each switch common node), by the extraction of the last `signoff run signoff/unit_array.toml`; that run gave 0.293% unit sigma, worst of 30 samples, on the extracted array.

## Logic

`rtl/dwa.sv` is the only logic. After RST_N rises it holds level 0 for a start-up interval, so that the biquad can settle from the state that the supply ramps leave before the units follow CODE. The interval is the parameter STARTUP_CYCLES, 48 cycles (24 us at 2 MHz) in the product:

- The first 48 rising edges of CLKL after RST_N rises register level 0 whatever the code. Every unit stays on its dump and the pointer stays at 0.
- The 49th edge is the first to register CODE, and from there the pointer runs as before.
- Test mode works as usual during the interval, and the unit under test is off as well.
- RST_N low at any time clears the count, and the interval starts again when it rises.
- The output hold is high from reset to the 49th edge, which clears it. It closes the switch in vset_filter that holds VSET near VSS, so the integrators' own start-up never reaches VSET. A build with the interval at 0 ties hold low, even in reset.

The Makefile builds the RTL twice for d_cosim: `build/rtl/dwa_cosim.vvp` at the product value, named by `netlist/dwa_rtl_product.spice`, and `build/rtl/dwa_cosim_no_interval.vvp` with the interval at 0 (`iverilog -P dwa_cosim.STARTUP_CYCLES=0`), named by `netlist/dwa_rtl_no_interval.spice`. A deck includes `netlist/dwa_logic_cosim.spice` and one of the two. The gate netlist of the power deck, `build/netlist/dwa_gates_no_interval.spice`, is synthesized with the interval at 0 (`read_slang -G STARTUP_CYCLES=0`, because read_slang elaborates as it reads and Yosys then refuses `chparam`). The logic bench, the reset test and the flow run the product value.

`python3 -m scripts.logic_bench` (bench `logic`, also `make logic`) runs two Icarus testbenches on the product build:

- `benches/logic/dwa_tb.sv` reads a vector file that `scripts/dwa_vectors.py` writes from the model's DWA rule (`model/dwa.py`) with the interval of 48 cycles. After a reset and a whole interval of nonzero codes, it runs every code 0 to 15 from every pointer position, with test mode off and with each unit under test. Resets follow after 1, 24, 47 and 48 held edges, and then 6000 cycles of random codes from a fixed seed with reset pulses, some inside the interval, and test-mode changes mid-stream. It compares unit_on, unit_test and hold after every rising clock edge and counts the failures, so an interval one edge short or long fails.
- `benches/logic/dwa_reset_tb.sv` asserts reset before the first clock with the inputs unknown, holds it through clock edges, and then, in each of 200 trials, asserts it at a random nanosecond of the clock period after a random run of codes with test mode mostly on. Half of the trials first wait out the interval, so that reset also lands with units on. It counts the output bits that are still unknown after reset. It also checks hold in reset, through the interval to the edge and, on a second instance built with no interval, low at every edge; those wrong values count towards logic_bench's failures.

The bench prints failures and unknown_outputs for the rows logic_bench and logic_reset, and fails when a tool, a count or a bench's last line is missing. The planted faults code9_clamp, which lets code 9 through the level clamp, and short_startup, which ends the interval one edge early by an off-by-one compare, are both caught by logic_bench.

## Logic flow

`make flow` runs `scripts/flow.py`, which takes `rtl/dwa.sv` through the stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) with the configuration in `flow/` and writes everything under `build/flow`. The routed database is then timed in two OpenROAD sessions, one with the kit's slow library (1.08 V, 125 C) and one with its fast library (1.32 V, -40 C). Each reads the flow's own RC extraction of the final database and applies 5% early and late derates. The script prints the three figures of the flow bench:

| figure | what it is | CI run of 6816ffe |
|---|---|---|
| slack_slow_ns | worst setup, hold, recovery or removal slack at the slow library | 0.8773 |
| slack_fast_ns | the same at the fast library | 0.2502 |
| route_violations | detailed-route markers and antenna pin violations in the final database | 0 |

The SDC times clk_logic at 500 ns. CODE, RST_N and the test pins change on the falling CLK edge, so they arrive 200 to 300 ns after CLKL, and the outputs must be ready 200 ns after CLKL, before the latch drivers open with PH1. Hold therefore binds between the registers only. `make flow`, flow and timing, took 136 s of wall time and 156 CPU-seconds on two cores of the 2.0 GHz Xeon.

## Getting started

Two commands do all the set-up on a fresh machine (Python packages from `requirements.txt`, netlists, the compiled RTL and the gate-level logic):

```
make demo     # the whole chain at tt from power-up with code 8; writes build/demo_vset.png
make check    # the tests: pytest on the measurement code, then `signoff run` on every configuration
```

The demo simulates 8 us of the whole chain at the full-chain decks' solver settings, and `make demo` took 221 s in all on the 2.0 GHz Xeon, beside two other runs. Its plot, `build/demo_vset.png`, shows VSET, the DAC node and both integrator outputs.

`make check` is what `.ci/run` calls. It needs the tools of the machine: ngspice with d_cosim and Icarus (ivlng), xschem, Magic, KLayout and Netgen (for the drawn array), Icarus Verilog, Yosys with read_slang, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command, which the project needs and does not contain. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which `make check` prints at the end.

## Continuous integration

`.ci/run` runs `make check` and prints the wall and CPU time of the whole run. The four full-chain decks at five corners and the power deck at tt simulate 428 us in all: levels 37.05, step 27, ripple 14 and psrr 7 us, power 3 us. They run at reltol 3e-4 with the XSPICE truncation tolerance at 7, step, ripple and power with gear, and levels and psrr, which read neither a level of OUT2 nor of VSET, with trapezoidal steps. step, ripple, psrr and power start from an operating point with the biquad's nodes set by `.ic`, 10 mV below level 0 for step, one update before the steady state for ripple and psrr, and near the level-8 rest for power. doc/design_notes.md (CI time) shows each figure against a tenth of its margin. The model bench at five corners runs a 20 us transistor step of the biquad alone, with the eight latch drivers on PH1 as one instance, and its planted fault reruns the short model_biquad bench, one corner after another. atest, unit_match and the model's unit currents solve one operating point for each state with a 1 pS shunt on every node, so that none falls to source stepping. The flow takes about 3 CPU-minutes and the logic bench seconds. Every configuration sets `patience = 3`, so that one run may take up to 90 minutes.

The decks that read steady-state figures start after the start-up interval has passed, so they run a build of the logic with the interval at 0. Waiting out 24 us in each of them would cost about 350 CPU-minutes over five corners.

| deck | logic | start-up interval |
|---|---|---|
| levels, step, ripple, psrr | RTL through d_cosim, `dwa_cosim_no_interval.vvp` | 0, product value 48 cycles |
| power | gate netlist, `dwa_gates_no_interval.spice` | 0, product value 48 cycles |
| demo (`make demo`, outside CI) | RTL through d_cosim, `dwa_cosim_no_interval.vvp` | 0, product value 48 cycles |
| sequence_logic_first, sequence_analog_first (`make sequence`, outside CI) | RTL through d_cosim, `dwa_cosim.vvp` | 48 cycles |
| logic (logic bench and reset test) | RTL in Icarus | 48 cycles |
| flow | routed logic | 48 cycles |

<!-- ci time -->
The last whole run of `.ci/run`, in a clean clone of commit 6816ffe with an empty HOME, ran on an 8-core AMD EPYC at 2.45 GHz, not on the 2.0 GHz Xeon of the runs before. It took 1087 s of wall time and 120.9 CPU-minutes (119.9 user and 1.0 system, every process it started) and exited with 0: `signoff/ranked_vset.toml` ended SIGNOFF OPEN, spec 22 of 22, with the two listed driver faults open, and `signoff/unit_array.toml` ended SIGNOFF PASS. The run of commit df41e47 before it, on the same machine, took 1391 s and 159.9 CPU-minutes with the same figures. The last run on the 2.0 GHz Xeon, of commit f774d8e, took 2485 s and 284.3 CPU-minutes. What CI runs has changed since then only by a capacitor of 0 F on IREF in the psrr deck, a comment in rtl/dwa.sv, and the sweep scripts and their tests, so a run on that machine should take about as long; it was not run there. Every run meets the wall time and the whole run's 320 CPU-minutes; the share of the full-chain decks was not measured in any, because their run folders are prepared when the run starts and their file times overstate it.
<!-- end of ci time -->

## Ports

| pin | kind | range | use |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | bias, unit cells, OTAs |
| VDDD | supply | 1.08 to 1.32 V | DWA logic, latch drivers, clock generator, switch gates |
| VSS | ground | 0 V | one ground for both supplies |
| IREF | input | 10 uA sunk by the tester, with at most 1 pF from the pin to VSS (datasheet, Operating conditions) | bias reference |
| VCM | input | 0.6 V | OTA reference and offset branch |
| CLK | input | 2 MHz, 50% | phases, logic clock and latch timing |
| RST_N | input | active low | pointer to 0, every unit to its dump |
| CODE[3:0] | input | 0 to 8 | level; 9 to 15 are taken as 8 |
| TEST_EN, TEST_SEL[2:0] | input | static | steer unit TEST_SEL to ATEST |
| ATEST | analog | held at 0.2 V | one unit's current in test mode |
| VSET | output | 0.3 to 0.7 V | drives a MOS gate, 0 to 2 pF |

## Timing

| event | time in the 500 ns cycle |
|---|---|
| CODE changes | falling edge of CLK |
| PH1 ends, the DAC node is sampled | rising edge of CLK plus about 15 ns |
| PH2 and CLKL rise, DWA registers update | rising edge of CLK plus 20 ns at tt (12 to 36 ns over the corners; `signoff sim` of the clock bench, schematic) |
| PH2: transfer, OTA2's output updates | until the falling edge of CLK |
| PH1: latches open, units switch, DAC node settles | from the falling edge of CLK plus the non-overlap (at least 3 ns; `signoff sim` of the clock bench, schematic) |

The units switch one cycle after CODE changes, and VSET starts to move about 1.3 us after a code change (step bench, tt).

## Blocks

| block | file | what it is |
|---|---|---|
| bias_mirror | `xschem/bias_mirror.sch` | wide-swing cascode PMOS mirror from IREF; a replica of the unit's four 10/4 um segments gives VBP, and branches give VBPC and the OTA biases; PMOS gate biases are decoupled to VDDA; 27 uA including IREF |
| unit_cell | `xschem/unit_cell.sch` | four 10/4 um PMOS segments (160 um²), a 10/0.5 um cascode, 2/0.2 um switches to the DAC node and the dump, the dump steered to VSS or ATEST through two NMOS in series each |
| latch_driver | `xschem/latch_driver.sch` | latch transparent in PH1, then a cross-coupled output stage with 0.15/1.5 um pull-downs and weak 0.15/6 um pull-ups gated by the other output: turn-on in about 3 ns, turn-off in about 50 ns at tt (`signoff sim` of the driver bench, extracted array) |
| rdac | `xschem/rdac.sch` | 5 kohm rppd, 2 um wide |
| ota | `xschem/ota_core.sch`, `xschem/ota_boost_n.sch`, `xschem/ota_boost_p.sch`, `netlist/ota.spice` | NMOS-input folded cascode (input L 1 um) with gain-boosted output cascodes, each boost amplifier a leaf of its own so that the loop bench can open its loop; at least 76 dB from 0.28 to 0.77 V at every corner, 35 uA at tt; OTA2 takes its own sizes (`ota2`, cell parameters): a 54/6 um input pair and 40 uA tail for 0.374 mV of offset sigma, 20 uA more at tt |
| clock_gen | `xschem/clock_gen.sch` | non-overlapping PH1/PH2 with early phases and complements (3.1 to 8.1 ns apart over the corners, `signoff sim` of the clock bench, schematic), and CLKL for the logic |
| sc_network | `xschem/sc_network.sch` | the biquad's cap_cmim branches (200 fF units, spread 7:1) and switches: a lossy first integrator with correlated double sampling (the branches sample against OTA1's offset, OTA1 in unity gain in PH1 through a 2.5/1.735 um gate and switched onto OUT1 in PH2, dummies beside both OTA1 gates), a lossless second, a 100 fF offset branch, 2 pF on OTA2's output, 1 pF on OUT1 and 0.5 pF on SUM1 |
| vset_filter | `xschem/vset_filter.sch` | 51 kohm rppd and 7.5 pF cap_cmim: 0.31 to 0.59 us over corners for any load from 0 to 2 pF |
| unit_array | `netlist/unit_array.spice`, `layout/unit_array.tcl` | the eight unit cells, their latch drivers and test-select inverters; drawn by one Magic script and simulated extracted (capacitance only) in every bench |
| biquad, ranked_vset | `netlist/*.spice` | connections only, with the estimated wire loads of both OTA outputs in a separate subcircuit |
| dwa | `rtl/dwa.sv` | DWA pointer: on each rising CLKL edge, units p to p+n-1 (mod 8) on and p becomes p+n; codes 9 to 15 taken as 8; test decode |

## Behavioural model

The `model` package runs the chain once a clock cycle: a second-order modulator (error feedback, NTF (1 - z^-1)^2, nine levels with clamping), the DWA pointer, the eight unit currents with their output conductance into rdac, the DAC node sampled in PH1 with the charge that CIN brings back from VCM, the discrete-time biquad with each OTA's finite gain and the part of each move that PH2 leaves undone, and the VSET filter, which PH1 joins to OUT2 through OTA2's own output resistance. The RC's current pulls OUT2 down in PH1, and the part of that dip still on OUT2 at the end of the next PH2 reaches the first integrator through CFB, so the chain runs the biquad and the RC as one state. kT/C noise is drawn with a fixed seed for every switched branch in both phases, so its noise figures are an estimate from those terms, not a noise simulation of the clocked circuit.

The command bench `python3 -m model.bench` (bench `model`) takes every parameter from its own block simulations at the corner, through signoff's header and netlist, and writes them to `parameters.json` in its run folder. A missing, non-numeric, infinite or out-of-range parameter stops the bench.

| parameter | block simulation |
|---|---|
| unit currents and output conductance | operating points of the extracted array into rdac, each unit alone and all on |
| rdac | operating point at the all-on current |
| capacitances | every cap_cmim of sc_network and vset_filter alone, AC at 1 MHz |
| vset_filter resistance, switch on-resistance | operating points with 1 mV across each, at its working level |
| OTA DC gain and unity-gain frequency | AC with each OTA open above DC, its PH2 load in place and OTA2 at its level-8 output |
| phase timing | one cycle of clock_gen with the switch gates and the eight latch drivers (one instance of m=8) |
| the RC's resistance over a PH1 window, SUM2's capacitance | the network in PH1 with OTA2 holding OUT2 through CI2, the RC joined 0.1 V under OUT2 for one PH1; the resistance past the resistor and switch is OTA2's |
| what PH2 leaves undone | three biquads through one PH1 into a held PH2: OUT1's and OUT2's moves (signed, negative where the output overshoots) and the part of the PH1 dip left on OUT2 |

Each block simulation is a plain ngspice deck in benches/model/: caps, units, resistors, clock, otas, ph1_window (the RC over one PH1 width with OTA2 holding OUT2), ph2_settling (what a PH2 leaves undone), ota1_noise and step. They include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and the values that the bench derives between runs (the all-on current, the DAC node and OUT2 at level 8, the PH1 and PH2 widths, OUT2 at level 0 and the model's rest state for the step) from `$SIGNOFF_DIR/conditions.spice`, which the bench writes into its run folder; the .param lines before that include are the defaults. caps.sp takes the size of each cap_cmim from the same file, and stops the bench when the netlist holds a capacitor that it does not place, or lacks one. resistors.sp places every switch of sc_network as the netlist draws it, and the bench stops when the two differ. To rerun a deck by hand in a run folder, which holds header.spice, cells.spice and conditions.spice: `SIGNOFF_DIR=$PWD SIGNOFF_HEADER=$PWD/header.spice SIGNOFF_NETLIST=$PWD/cells.spice ngspice -b ROOT/benches/model/otas.sp`. Elsewhere an empty conditions.spice leaves the defaults.

The bench then runs the biquad alone as the set-point bench builds it, with the eight latch drivers on PH1 as one instance of m=8 (they share every net there), its bench current stepping from 0 to 80 uA at the falling CLK edge at 2.5 us, for 20 us, and the model's step at the same instant. Both settling times are read by the step bench's measure with a 0.5% band, the initial level averaged over the last 1 us before the step and the final level over the last 2 us of the run. The .ci/run of commit 6816ffe gave these figures on the schematic with the extracted array (sndr_db and OTA1's sampled noise are from the model, the noise an estimate from .noise):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| settle_us (transistors) | 13.52 | 10.10 | 13.51 |
| model_settle_us | 13.52 | 9.69 | 13.18 |
| settle_error_pct (model_agreement, at most 15%) | 0.03 | 4.09 | 2.49 |
| biquad_q (project row, 0.65 to 0.75; model_biquad prints the same) | 0.693 | 0.687 | 0.694 |
| biquad_f0_khz | 98.8 | 99.6 | 99.0 |
| sndr_db (stretch, at least 60 dB) | 56.96 | 56.60 | 57.08 |
| ota1_gain_db, ota1_ugf_mhz | 97.1, 19.3 | 86.9, 12.9 | 100.8, 27.2 |
| ota2_gain_db, ota2_ugf_mhz | 100.3, 9.4 | 88.3, 6.4 | 102.7, 12.7 |
| ota2_hold_kohm (OTA2 holding OUT2 over a PH1 window) | 12.8 | 17.0 | 10.8 |
| PH2 left undone of OUT1's and OUT2's moves, of the PH1 dip | -0.33%, 0.12%, -3.0% | -1.33%, -2.90%, -7.3% | -0.69%, 1.23%, -0.75% |
| ota1_sampled_noise_uv (estimate from .noise) | 113.8 | 136.0 | 97.9 |

The transistors at ss_hot settle before VSET's overshoot leaves the 0.5% band, and the model agrees there only because it takes OTA2's output resistance in PH1, the signed remainders of PH2 and the dip's remainder on OUT1 (design notes, Systematic set-point over corners and levels). One bench run took 280 to 315 CPU-seconds in that run, most of it in the transistor step and about 70 in the two block runs of PH1 and PH2. The project row biquad_q reads its figure from a second command bench, model_biquad (`python3 -m model.bench biquad`), which runs the same block simulations and the model's biquad without the step, in 55 to 81 CPU-seconds a corner (the same run), so that the planted fault small_damping_cap, which signoff reruns at the five corners one after another, stays under two CPU-minutes a corner. sndr_db is taken at -6 dBFS near 3 kHz over 2^16 cycles (Hann window, 3 bins left out above DC and on each side of the tone). `make model-records` (outside CI) writes doc/model_records.md, with SNDR against level, DWA tones and unit errors under mismatch, and the datasheet's spectrum, doc/model_spectrum.png.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics: bias_mirror, unit_cell, latch_driver, rdac, ota_core, ota_boost_n, ota_boost_p, clock_gen, sc_network, vset_filter |
| `netlist/` | hand-written SPICE that connects cells: ota and ota2, unit_array, biquad, the top ranked_vset, two views of the DWA logic |
| `layout/` | the Magic script that draws unit_array |
| `rtl/` | the DWA pointer in SystemVerilog and its d_cosim wrapper |
| `flow/` | the OpenROAD flow of the DWA pointer: configuration, SDC, track, routing and repair settings, and the timing session |
| `benches/` | ngspice decks, one a bench, and the Icarus testbenches of the logic in `benches/logic/` |
| `measure/` | post scripts that turn bench output into figures |
| `model/` | the behavioural model and its command bench |
| `signoff/` | the sign-off configurations (the whole IP, and the drawn array alone), the locked limits and the pending list |
| `sweeps/` | configurations of the runs outside CI: crossed corners, the set-point under mismatch and without it over corners and levels, supply sequencing, capacitance on the IREF pin, the offset of one OTA, the demo |
| `tests/` | pytest tests of the measurement code and the model, test cases and the planted faults |
| `doc/` | the datasheet, design review, design notes, results over corners, crossed corners, the set-point under mismatch and its systematic part, the capacitance on the IREF pin, the model's records, and the plots |
