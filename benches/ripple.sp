* ripple: level-4.5 stream (codes 4 and 5 alternating), VSET with no external load
.param vdd=1.2 vddd=1.2
.include netlist/ranked_vset.spice
.include netlist/dwa_logic_cosim.spice
.include netlist/logic_buffers.spice
.include chain_fixture.spice

Vdda vdda_src 0 pwl(0 0 200n {vdd})
Vddd vddd_src 0 pwl(0 0 200n {vddd})

* code 4 with CODE0 toggling on each falling CLK edge from 1 us: 4, 5, 4, 5 ...
Vc0 c0_src 0 pulse(0 {vddd} 1u 0.5n 0.5n 499.5n 1u)
Vc1 c1_src 0 0
Vc2 c2_src 0 {vddd}
Vc3 c3_src 0 0

.control
save v(VSET) v(xdut.xbq.out2)
tran 4n 28u uic
wrdata ripple.dat v(VSET) v(xdut.xbq.out2)
.endc
.end
