* levels: codes 0 to 8, each for nine cycles from 1 us, VSET loaded with 2 pF
.param vdd=1.2 vddd=1.2
.include netlist/ranked_vset.spice
.include netlist/dwa_logic_cosim.spice
.include netlist/logic_buffers.spice
.include chain_fixture.spice

Vdda vdda_src 0 pwl(0 0 200n {vdd})
Vddd vddd_src 0 pwl(0 0 200n {vddd})
Cload VSET 0 2p

* level k starts at 1 us + k * 4.5 us, on a falling CLK edge
.param e=0.5n h={vddd}
Vc0 c0_src 0 pwl(0 0 5.5u 0 {5.5u+e} {h} 10u {h} {10u+e} 0 14.5u 0 {14.5u+e} {h} 19u {h} {19u+e} 0
+ 23.5u 0 {23.5u+e} {h} 28u {h} {28u+e} 0 32.5u 0 {32.5u+e} {h} 37u {h} {37u+e} 0)
Vc1 c1_src 0 pwl(0 0 10u 0 {10u+e} {h} 19u {h} {19u+e} 0 28u 0 {28u+e} {h} 37u {h} {37u+e} 0)
Vc2 c2_src 0 pwl(0 0 19u 0 {19u+e} {h} 37u {h} {37u+e} 0)
Vc3 c3_src 0 pwl(0 0 37u 0 {37u+e} {h})

.control
save v(xdut.DAC)
tran 4n 42u uic
wrdata levels.dat v(xdut.DAC)
.endc
.end
