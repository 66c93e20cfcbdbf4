* demo: the whole chain at power-up with code 8, VSET loaded with 2 pF
.param vdd=1.2 vddd=1.2
.include netlist/ranked_vset.spice
.include netlist/dwa_logic_cosim.spice
.include netlist/dwa_rtl_no_interval.spice
.include netlist/logic_buffers.spice
.include chain_fixture.spice
.include chain_powerup.spice

Vdda vdda_src 0 pwl(0 0 200n {vdd})
Vddd vddd_src 0 pwl(0 0 200n {vddd})
Cload VSET 0 2p

Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 {vddd}

.control
save v(VSET) v(xdut.DAC) v(xdut.xbq.out1) v(xdut.xbq.out2)
tran 4n 8u uic
wrdata demo.dat v(VSET) v(xdut.DAC) v(xdut.xbq.out1) v(xdut.xbq.out2)
.endc
.end
