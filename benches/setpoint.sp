* setpoint: VSET against the DAC node plus 0.3 V, biquad fed at one level from a bench current
.param vdd=1.2 vddd=1.2 level=4
.include netlist/biquad.spice

* SUPPLIES AND GROUND
Vdda vdda_src 0 pwl(0 0 200n {vdd})
Rvdda vdda_src VDDA 1
Vddd vddd_src 0 pwl(0 0 200n {vddd})
Rvddd vddd_src VDDD 1
Rvss VSS 0 1

* REFERENCES
* Supplies, IREF, VCM and the DAC current ramp up over 200 ns and the run starts there (uic).
Iref IREF 0 pwl(0 0 200n 10u)
Vvcm vcm_src 0 pwl(0 0 200n 0.6)
Rvcm vcm_src VCM 50

* CLOCK
Vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
Rclk clk_src CLK 50

* DAC NODE
* The level's unit currents into the real load; 100 fF stands in for the array on the node.
Idac 0 DAC pwl(0 0 200n {10u*level})
Xload DAC VSS rdac
XCWD DAC VSS cparasitic C=100f

* BIAS AND BIQUAD
Xbias IREF VBP VBPC VBN VBNC VBPO VBPCO VDDA VSS bias_mirror
Xbq DAC VCM CLK 0 VSET CLKL PH1 VBN VBNC VBPO VBPCO VDDA VDDD VSS biquad
Cload VSET 0 2p

* PH1 LOAD
* The eight latch drivers of the array, each holding its unit off, as one instance.
Xdrv VSS PH1 go gd VDDD VSS latch_driver m=8

.control
set num_threads=1
save v(VSET) v(DAC) v(VCM) v(xbq.sum1) v(xbq.sum2)
tran 4n 36u uic

* LAST 8 CYCLES AND THE 8 BEFORE
* At ff_hot VSET still moves by 1.4 mV between 16-20 us and 20-24 us after power-up, and
* by about 0.2 mV after 24 us, so the windows sit at 28 to 36 us.
meas tran vset_mean avg v(VSET) from=32u to=36u
meas tran dac_mean avg v(DAC) from=32u to=36u
meas tran vset_before avg v(VSET) from=28u to=32u
meas tran dac_before avg v(DAC) from=28u to=32u
let vset_offset_mv = 1e3*(vset_mean - dac_mean - 0.3)
let vset_drift_mv = 1e3*((vset_mean - dac_mean) - (vset_before - dac_before))
print vset_offset_mv vset_drift_mv

* OTA INPUT ERRORS
* Each summing node against VCM late in PH1 (CLK rises at 35.75 us) and late in PH2.
meas tran sum1_ph1 find v(xbq.sum1) at=35.74u
meas tran sum2_ph1 find v(xbq.sum2) at=35.74u
meas tran vcm_ph1 find v(VCM) at=35.74u
meas tran sum1_ph2 find v(xbq.sum1) at=35.99u
meas tran sum2_ph2 find v(xbq.sum2) at=35.99u
meas tran vcm_ph2 find v(VCM) at=35.99u
let ota1_input_mv = 1e3*((sum1_ph1 - vcm_ph1) + (sum1_ph2 - vcm_ph2))/2
let ota2_input_mv = 1e3*((sum2_ph1 - vcm_ph1) + (sum2_ph2 - vcm_ph2))/2
print ota1_input_mv ota2_input_mv
.endc
.end
