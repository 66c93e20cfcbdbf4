* psrr: code 4, 50 mV at 1.5 MHz on VDDA, VSET with no external load
.param vdd=1.2 vddd=1.2
.include netlist/ranked_vset.spice
.include netlist/dwa_logic_cosim.spice
.include netlist/logic_buffers.spice
.include chain_fixture.spice

Vdda vdda_ramp 0 pwl(0 0 200n {vdd})
Vripple vdda_src vdda_ramp sin(0 0.05 1.5meg)
Vddd vddd_src 0 pwl(0 0 200n {vddd})

Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 {vddd}
Vc3 c3_src 0 0

.control
save v(VSET)
tran 4n 14u uic
wrdata psrr.dat v(VSET)
.endc
.end
