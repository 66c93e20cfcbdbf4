* SUPPLY AND GROUND IMPEDANCE
Rvdda vdda_src VDDA 1
Rvddd vddd_src VDDD 1
Rvss VSS 0 1

* REFERENCES
* The supplies and references ramp up over 200 ns from zero, and the run starts from there (uic).
Iref IREF 0 pwl(0 0 200n 10u)
Vvcm vcm_src 0 pwl(0 0 200n 0.6)
Rvcm vcm_src VCM 50
Vatest atest_src 0 pwl(0 0 200n 0.2)
Ratest atest_src ATEST 50

* CLOCK AND RESET
* CLK starts low; RST_N is held low for the first two cycles.
Vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
Rclk clk_src CLK 50
Vrst rst_src 0 pwl(0 0 1u 0 1.0005u {vddd})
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
