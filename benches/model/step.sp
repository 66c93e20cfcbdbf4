* model: biquad step from level 0 to level 8 at a falling CLK edge
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../netlist/biquad.spice

* CONDITIONS
* conditions.spice in the run folder, written by model/bench.py, replaces these defaults:
* the model's level-0 rest state.
.param ic_out1=0.6 ic_out2=0.3033 ic_vset=0.3033 ic_sum1=0.6 ic_sum2=0.6
.include $SIGNOFF_DIR/conditions.spice

* SUPPLIES AND REFERENCES
Vdda vdda_src 0 {vdd}
Rvdda vdda_src VDDA 1
Vddd vddd_src 0 {vddd}
Rvddd vddd_src VDDD 1
Rvss VSS 0 1
Iref IREF 0 1e-05
Vvcm vcm_src 0 0.6
Rvcm vcm_src VCM 50

* CLOCK
* CLK falls on every multiple of 500 ns, and the step lands on one of those edges.
Vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
Rclk clk_src CLK 50

* DAC NODE
Idac 0 DAC pwl(0 0 2.5e-06 0 2.5005e-06 8e-05)
Xload DAC VSS rdac
XCWD DAC VSS cparasitic C=1e-13

* BIAS AND BIQUAD
Xbias IREF VBP VBPC VBN VBNC VBPO VBPCO VDDA VSS bias_mirror
Xbq DAC VCM CLK 0 VSET CLKL PH1 VBN VBNC VBPO VBPCO VDDA VDDD VSS biquad
Cload VSET 0 2e-12

* PH1 LOAD
* The latch drivers of every unit, their ON inputs low, as one instance of m=8.
Xdrv VSS PH1 go gd VDDD VSS latch_driver m=8

* START
* The operating point is solved with the integrators at the model's level-0 rest state, so
* a short level-0 run stands in for the long power-up of the set-point bench. The switches' charge
* offset of about 1 mV on OUT2, which the model leaves out, builds up during that run.
.ic v(xbq.out1)={ic_out1} v(xbq.out2)={ic_out2} v(VSET)={ic_vset}
+ v(xbq.sum1)={ic_sum1} v(xbq.sum2)={ic_sum2}

.control
save v(VSET)
tran 4n 2e-05
wrdata step.dat v(VSET)
.endc
.end
