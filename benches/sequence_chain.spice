* The supply that comes second ramps at {second_on}; RST_N is released two cycles after it.
* IREF, VCM and ATEST come from the analog domain and follow VDDA; CLK, RST_N and CODE
* come from the logic domain and follow VDDD.

* SOLVER
* The sequencing runs keep the settings that they were recorded with.
.option xtrtol=3

* SUPPLIES AND GROUND
Vdda vdda_src 0 pwl(0 0 {analog_on + 1n} 0 {analog_on + 201n} {vdd})
Vddd vddd_src 0 pwl(0 0 {logic_on + 1n} 0 {logic_on + 201n} {vddd})
Rvdda vdda_src VDDA 1
Rvddd vddd_src VDDD 1
Rvss VSS 0 1

* ANALOG REFERENCES
Iref IREF 0 pwl(0 0 {analog_on + 1n} 0 {analog_on + 201n} 10u)
Vvcm vcm_src 0 pwl(0 0 {analog_on + 1n} 0 {analog_on + 201n} 0.6)
Rvcm vcm_src VCM 50
Vatest atest_src 0 pwl(0 0 {analog_on + 1n} 0 {analog_on + 201n} 0.2)
Ratest atest_src ATEST 50

* CLOCK, RESET AND CODE 8
Vclk clk_src 0 pulse(0 {vddd} {logic_on + 250n} 0.5n 0.5n 249.5n 500n)
Rclk clk_src CLK 50
Vrst rst_src 0 pwl(0 0 {second_on + 1u} 0 {second_on + 1.0005u} {vddd})
Rrst rst_src RST_N 50
Vcode3 code3_src 0 pwl(0 0 {logic_on + 1n} 0 {logic_on + 201n} {vddd})
Rc3 code3_src CODE3 50
Rc0 VSS CODE0 50
Rc1 VSS CODE1 50
Rc2 VSS CODE2 50
Rten VSS TEST_EN 50
Rts0 VSS TEST_SEL0 50
Rts1 VSS TEST_SEL1 50
Rts2 VSS TEST_SEL2 50

Xdut VDDA VDDD VSS IREF VCM CLK RST_N CODE0 CODE1 CODE2 CODE3 TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2 ATEST VSET ranked_vset
Cload VSET 0 2p
