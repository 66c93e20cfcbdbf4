* step: level 0 for 9 us, then level 8 for 18 us, VSET loaded with 2 pF
.param vdd=1.2 vddd=1.2 release=1.0005u
.include netlist/ranked_vset.spice
.include netlist/dwa_logic_cosim.spice
.include netlist/dwa_rtl_no_interval.spice
.include netlist/logic_buffers.spice
.include chain_fixture.spice
.include chain_held.spice

Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vddd}
Cload VSET 0 2p

* code 0, then 8 from the falling CLK edge at 9 us
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 pwl(0 0 9u 0 9.0005u {vddd})

* START
* The biquad starts at rest 10 mV below level 0 (the rest state of a DAC node at -10 mV), at
* least the function rows' limit away from the level that they read. Reset keeps the DAC node
* empty, as level 0 does, for its first two cycles.
.ic v(xdut.xbq.out1)=0.6 v(xdut.xbq.out2)=0.29 v(VSET)=0.29 v(xdut.xbq.sum1)=0.6 v(xdut.xbq.sum2)=0.6

* SOLVER
* A 5 ns step ceiling: with the smaller unity-gain gate the deck stopped at ss_cold on 4 ns with
* 'timestep too small' where PH1 rises at 10.26 us, and settle_us and vset_track_mv moved by
* 0.0001 us and 0.012 mV at most at tt and ss_hot (design notes, Systematic set-point).

.control
save v(VSET) v(xdut.DAC) v(xdut.xbq.out1) v(xdut.xbq.out2)
tran 5n 27u
wrdata step.dat v(VSET) v(xdut.DAC) v(xdut.xbq.out1) v(xdut.xbq.out2)
.endc
.end
