* sequence_logic_first: power-up with code 8, VDDD from the start, VDDA from 6 us, VSET loaded with 2 pF
.param vdd=1.2 vddd=1.2
.param analog_on=6u logic_on=0 second_on=6u
.include netlist/ranked_vset.spice
.include netlist/dwa_logic_cosim.spice
.include netlist/dwa_rtl_product.spice
.include netlist/logic_buffers.spice
.include sequence_chain.spice

* The product logic holds level 0 for 48 cycles after RST_N rises at 7 us, so the units take
* code 8 near 31.5 us and the run ends once the step has settled.
.control
set num_threads=1
save v(VSET) v(xdut.DAC) i(Vdda) i(Vddd)
tran 4n 50u uic
wrdata sequence.dat v(VSET) v(xdut.DAC) i(Vdda) i(Vddd)
.endc
.end
