* model: what a PH2 leaves undone of the integrators' moves and of the PH1 dip
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../netlist/biquad.spice

* CONDITIONS
* conditions.spice in the run folder, written by model/bench.py, replaces these defaults:
* OUT2 at level 0, which is COFF / CFB of VCM, and the width of PH2.
.param out2_level0=0.3033 ph2_width=240n
.include $SIGNOFF_DIR/conditions.spice
.csparam ph2_width={ph2_width}

* SUPPLIES AND REFERENCES
Vdda vdda_src 0 {vdd}
Rvdda vdda_src VDDA 1
Vddd vddd_src 0 {vddd}
Rvddd vddd_src VDDD 1
Iref IREF 0 1e-05
Vvcm vcm_src 0 0.6
Rvcm vcm_src VCM 50
Xbias IREF VBP VBPC VBN VBNC VBPO VBPCO VDDA 0 bias_mirror

* CLOCK: PH2, one PH1, then PH2 held
Vclk clk_src 0 pwl(0 {vddd} 0.5u {vddd} 0.5005u 0 0.75u 0 0.7505u {vddd})
Rclk clk_src CLK 50

* BIQUADS
* A and B rest at level 0, B's VSET 0.1 V under OUT2, so that in PH1 the RC pulls B's OUT2 down
* through OTA2; B's distance from A at the end of PH1 and at the end of PH2 gives the part of the
* dip that CFB still sees. C takes level 8 with OUT1 0.1 V above its rest, so that PH2 moves both
* outputs; what is left at the end of PH2, over the move, is signed, negative on an overshoot.

* BIQUAD A
Idac_a 0 dac_a 0
Xload_a dac_a 0 rdac
XCWD_a dac_a 0 cparasitic C=1e-13
Xa dac_a VCM CLK 0 vset_a clkl_a ph1_a VBN VBNC VBPO VBPCO VDDA VDDD 0 biquad
Cload_a vset_a 0 2e-12
Xdrv_a 0 ph1_a go_a gd_a VDDD 0 latch_driver m=8

* BIQUAD B
Idac_b 0 dac_b 0
Xload_b dac_b 0 rdac
XCWD_b dac_b 0 cparasitic C=1e-13
Xb dac_b VCM CLK 0 vset_b clkl_b ph1_b VBN VBNC VBPO VBPCO VDDA VDDD 0 biquad
Cload_b vset_b 0 2e-12
Xdrv_b 0 ph1_b go_b gd_b VDDD 0 latch_driver m=8

* BIQUAD C
Idac_c 0 dac_c 8e-05
Xload_c dac_c 0 rdac
XCWD_c dac_c 0 cparasitic C=1e-13
Xc dac_c VCM CLK 0 vset_c clkl_c ph1_c VBN VBNC VBPO VBPCO VDDA VDDD 0 biquad
Cload_c vset_c 0 2e-12
Xdrv_c 0 ph1_c go_c gd_c VDDD 0 latch_driver m=8

* START AT THE LEVEL-0 REST
.ic v(xa.out1)=0.6 v(xa.out2)={out2_level0} v(vset_a)={out2_level0} v(xa.sum1)=0.6 v(xa.sum2)=0.6
.ic v(xb.out1)=0.6 v(xb.out2)={out2_level0} v(vset_b)={out2_level0 - 0.1} v(xb.sum1)=0.6 v(xb.sum2)=0.6
.ic v(xc.out1)=0.7 v(xc.out2)={out2_level0} v(vset_c)={out2_level0} v(xc.sum1)=0.6 v(xc.sum2)=0.6

.control
save v(vddd_src) v(xa.ph2) v(ph1_a) v(xa.out2) v(xb.out2) v(xc.out1) v(xc.out2)
tran 1n 3u
let half = 0.5*v(vddd_src)[0]
meas tran t_ph1_fall when v(ph1_a)=$&half fall=1 td=0.6u
meas tran t_ph2_rise when v(xa.ph2)=$&half rise=1 td=0.6u
let t_start = t_ph2_rise - 2e-9
let t_end = t_ph2_rise + ph2_width
meas tran dip_a_v find v(xa.out2) at=$&t_ph1_fall
meas tran dip_b_v find v(xb.out2) at=$&t_ph1_fall
meas tran end_a_v find v(xa.out2) at=$&t_end
meas tran end_b_v find v(xb.out2) at=$&t_end
meas tran start1_v find v(xc.out1) at=$&t_start
meas tran end1_v find v(xc.out1) at=$&t_end
meas tran final1_v find v(xc.out1) at=2.99u
meas tran start2_v find v(xc.out2) at=$&t_start
meas tran end2_v find v(xc.out2) at=$&t_end
meas tran final2_v find v(xc.out2) at=2.99u
print dip_a_v dip_b_v end_a_v end_b_v
print start1_v end1_v final1_v start2_v end2_v final2_v
.endc
.end
