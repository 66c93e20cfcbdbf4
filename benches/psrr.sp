* psrr: code 4, 50 mV at 1.5 MHz on VDDA, VSET with no external load
.param vdd=1.2 vddd=1.2 release=100n
* capacitance from the IREF pin to VSS, in pF: none for the psrr row; make iref runs 0, 1 and 3 pF
.param c_iref_pf=0
.include netlist/ranked_vset.spice
.include netlist/dwa_logic_cosim.spice
.include netlist/dwa_rtl_no_interval.spice
.include netlist/logic_buffers.spice
.include chain_fixture.spice
.include chain_held.spice

* SOLVER
* Trapezoidal steps in place of the fixture's gear take about three quarters of the time, and
* psrr_db moved by 0.004 dB at most over the five corners, ff_cold included, where trap lets OUT2
* drift in the ripple deck (chain_fixture.spice; design notes, CI time).
.option method=trap

Vdda vdda_dc 0 {vdd}
Vripple vdda_src vdda_dc sin(0 0.05 1.5meg)
Vddd vddd_src 0 {vddd}
Ciref IREF 0 {c_iref_pf*1p}

Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 {vddd}
Vc3 c3_src 0 0

* PRECHARGE
* The biquad starts one update before its level-4 rest state, so that the one sample of the
* empty DAC node taken in reset brings it there (written by scripts/precharge.py from the model
* at tt, make precharge). The Hann window from 1 us keeps what is left of the start out of
* both tones.
.ic v(xdut.xbq.out1)={0.599997+1.133388*unit_v} v(xdut.xbq.out2)={0.303306+3.517304*unit_v} v(VSET)={0.303306+3.999923*unit_v}
+ v(xdut.xbq.sum1)=0.6 v(xdut.xbq.sum2)=0.6

.control
save v(VSET)
tran 4n 7u
wrdata psrr.dat v(VSET)
.endc
.end
