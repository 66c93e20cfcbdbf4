* ripple: level-4.5 stream (codes 4 and 5 alternating), VSET with no external load
.param vdd=1.2 vddd=1.2 release=100n
.include netlist/ranked_vset.spice
.include netlist/dwa_logic_cosim.spice
.include netlist/dwa_rtl_no_interval.spice
.include netlist/logic_buffers.spice
.include chain_fixture.spice
.include chain_held.spice

* SOLVER
* At reltol 3e-4 the transient stopped with 'timestep too small' at ss_cold, each time about
* 11.5 ns after a rising CLK edge, where PH1E falls and OTA1 leaves its unity-gain loop. The deck
* passes at 1e-4, and its figure moved by 0.04 mV against a 5 ns step ceiling at 3e-4.
.option reltol=1e-4

Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vddd}

* code 4 with CODE0 toggling on each falling CLK edge from 0.5 us: 4, 5, 4, 5 ...
Vc0 c0_src 0 pulse(0 {vddd} 0.5u 0.5n 0.5n 499.5n 1u)
Vc1 c1_src 0 0
Vc2 c2_src 0 {vddd}
Vc3 c3_src 0 0

* PRECHARGE
* The biquad starts one update before its level-4.5 steady state, so that the one sample of the
* empty DAC node taken in reset brings it there (written by scripts/precharge.py from the model
* at tt, make precharge). unit_v leaves out rdac's temperature coefficient, so at 125 C the
* start is about 4 mV low, and the window opens at 6 us, once that has settled.
.ic v(xdut.xbq.out1)={0.599997+1.360179*unit_v} v(xdut.xbq.out2)={0.303306+3.908681*unit_v} v(VSET)={0.303306+4.487873*unit_v}
+ v(xdut.xbq.sum1)=0.6 v(xdut.xbq.sum2)=0.6

.control
save v(VSET) v(xdut.xbq.out2)
tran 4n 14u
wrdata ripple.dat v(VSET) v(xdut.xbq.out2)
.endc
.end
