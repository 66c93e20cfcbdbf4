* power: full-scale code with the DWA logic as the kit's gates, VSET loaded with 2 pF
.param vdd=1.2 vddd=1.2 release=100n
.include netlist/ranked_vset.spice
.include netlist/dwa_logic_gates.spice
.include build/netlist/dwa_gates_no_interval.spice
.include netlist/logic_buffers.spice
.include chain_fixture.spice
.include chain_held.spice

Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vddd}
Cload VSET 0 2p

Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 {vddd}

* START
* The biquad starts near its level-8 rest. From a power-up at zero (uic) the transient stopped
* with 'timestep too small' at VDDA where PH1 rose, at a different edge for each small change of
* the network, while the integrators were still far from rest (design notes, Full chain).
.ic v(xdut.xbq.out1)=0.6 v(xdut.xbq.out2)={0.3+8*unit_v} v(VSET)={0.3+8*unit_v}
+ v(xdut.xbq.sum1)=0.6 v(xdut.xbq.sum2)=0.6

.control
save v(vdda_src) i(Vdda) v(vddd_src) i(Vddd)
tran 4n 3u
wrdata power.dat v(vdda_src) i(Vdda) v(vddd_src) i(Vddd)
.endc
.end
