* SOLVER
* reltol 3e-4 with the XSPICE truncation tolerance back at 7 takes about 60% of the time points
* of reltol 1e-4 with xtrtol 3. Trapezoidal steps at 3e-4 let OUT2 drift by 2 mV at ff_cold,
* so the method here is gear; levels and psrr, whose figures that drift does not reach, set trap
* after this line. xtrtol acts only where the logic runs through d_cosim.
.option method=gear reltol=3e-4 xtrtol=7

* SUPPLY AND GROUND IMPEDANCE
Rvdda vdda_src VDDA 1
Rvddd vddd_src VDDD 1
Rvss VSS 0 1

* REFERENCES
* Their sources are in chain_powerup.spice or chain_held.spice.
Rvcm vcm_src VCM 50
Ratest atest_src ATEST 50

* CLOCK AND RESET
* CLK starts low.
Vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
Rclk clk_src CLK 50
Rrst rst_src RST_N 50

* TEST PINS
Vtest test_src 0 0
Rten test_src TEST_EN 50
Rts0 test_src TEST_SEL0 50
Rts1 test_src TEST_SEL1 50
Rts2 test_src TEST_SEL2 50

* CODE
Rc0 c0_src CODE0 50
Rc1 c1_src CODE1 50
Rc2 c2_src CODE2 50
Rc3 c3_src CODE3 50

Xdut VDDA VDDD VSS IREF VCM CLK RST_N CODE0 CODE1 CODE2 CODE3 TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2 ATEST VSET ranked_vset
