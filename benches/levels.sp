* levels: codes 0 to 8, each for eight cycles, VSET loaded with 2 pF
.param vdd=1.2 vddd=1.2
.include netlist/ranked_vset.spice
.include netlist/dwa_logic_cosim.spice
.include netlist/dwa_rtl_no_interval.spice
.include netlist/logic_buffers.spice
.include chain_fixture.spice
.include chain_powerup.spice

* SOLVER
* Trapezoidal steps in place of the fixture's gear take about two thirds of the time. levels reads
* the DAC node alone, which the drift of OUT2 that trap allows at ff_cold (chain_fixture.spice)
* does not reach: INL moved by 0.097 mV at most (ss_hot, against a tenth of its margin of
* 0.099 mV) and lies within 0.03 mV of the deck at reltol 1e-4 at every corner (design notes,
* CI time).
.option method=trap

Vdda vdda_src 0 pwl(0 0 200n {vdd})
Vddd vddd_src 0 pwl(0 0 200n {vddd})
Cload VSET 0 2p

* level k starts at 0.5 us + k * 4 us, on a falling CLK edge, and is held for eight cycles
.param e=0.5n h={vddd}
Vc0 c0_src 0 pwl(0 0 4.5u 0 {4.5u+e} {h} 8.5u {h} {8.5u+e} 0 12.5u 0 {12.5u+e} {h} 16.5u {h} {16.5u+e} 0
+ 20.5u 0 {20.5u+e} {h} 24.5u {h} {24.5u+e} 0 28.5u 0 {28.5u+e} {h} 32.5u {h} {32.5u+e} 0)
Vc1 c1_src 0 pwl(0 0 8.5u 0 {8.5u+e} {h} 16.5u {h} {16.5u+e} 0 24.5u 0 {24.5u+e} {h} 32.5u {h} {32.5u+e} 0)
Vc2 c2_src 0 pwl(0 0 16.5u 0 {16.5u+e} {h} 32.5u {h} {32.5u+e} 0)
Vc3 c3_src 0 pwl(0 0 32.5u 0 {32.5u+e} {h})

.control
save v(xdut.DAC) v(xdut.PH1)
tran 4n 37.05u uic
wrdata levels.dat v(xdut.DAC) v(xdut.PH1)
.endc
.end
