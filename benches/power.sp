* power: full-scale code with the DWA logic as the kit's gates, VSET loaded with 2 pF
.param vdd=1.2 vddd=1.2
.include netlist/ranked_vset.spice
.include netlist/dwa_logic_gates.spice
.include build/netlist/dwa_gates_no_interval.spice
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
save v(vdda_src) i(Vdda) v(vddd_src) i(Vddd)
tran 4n 3u uic
wrdata power.dat v(vdda_src) i(Vdda) v(vddd_src) i(Vddd)
.endc
.end
