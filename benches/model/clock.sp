* model: phase timing of clock_gen with its loads
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* CONDITIONS
* conditions.spice in the run folder, written by model/bench.py, replaces these defaults: OUT2 at level 8.
.param out2_level=0.703
.include $SIGNOFF_DIR/conditions.spice

* SUPPLY AND CLOCK
Vddd vddd_src 0 {vddd}
Rddd vddd_src VDDD 1
Vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
Rclk clk_src CLK 50
Xclock CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CLKL VDDD 0 clock_gen

* NETWORK
* The OTAs are left out, their outputs and summing nodes held through resistors.
Vvcm vcm_src 0 0.6
Rvcm vcm_src VCM 50
Vdac DAC 0 0
Vout1 out1_src 0 0.6
Rout1 out1_src OUT1 1k
Roa1 out1_src OA1 1k
Vout2 out2_src 0 {out2_level}
Rout2 out2_src OUT2 1k
Rsum1 VCM SUM1 10k
Rsum2 VCM SUM2 10k
Xnetwork DAC VCM SUM1 OUT1 OA1 SUM2 OUT2 OUT2S PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB VDDD 0 sc_network

* PH1 LOAD
* The latch drivers of every unit, their ON inputs low, as one instance of m=8: it draws
* 14.25 fC/V from PH1 over a rise at tt, against 14.22 for eight copies, at an eighth of the work.
Xdrv 0 PH1 go gd VDDD 0 latch_driver m=8

* STEP CEILING
* Between edges nothing moves, so the ceiling is 10 ns; at each edge the step falls to about
* 0.15 ns on its own. A 0.5 ns ceiling took twice the time and moved ph2_delay_s by 4 ps at tt.
.control
save v(vddd_src) v(clk) v(ph1) v(ph2)
tran 0.5n 0.8u 0 10n
let half = 0.5*v(vddd_src)[0]
meas tran t_clk_rise when v(clk)=$&half rise=1
meas tran t_ph2_rise when v(ph2)=$&half rise=1
meas tran t_ph2_fall when v(ph2)=$&half fall=1
meas tran t_ph1_rise when v(ph1)=$&half rise=1 td=0.4u
meas tran t_ph1_fall when v(ph1)=$&half fall=1 td=0.7u
let ph2_delay_s = t_ph2_rise - t_clk_rise
let ph2_s = t_ph2_fall - t_ph2_rise
let ph1_s = t_ph1_fall - t_ph1_rise
print ph2_delay_s
print ph2_s
print ph1_s
.endc
.end
