* sequence_analog_first: power-up with code 8, VDDA from the start, VDDD from 6 us, VSET loaded with 2 pF
.param vdd=1.2 vddd=1.2
.param analog_on=0 logic_on=6u second_on=6u
.include netlist/ranked_vset.spice
.include netlist/dwa_logic_cosim.spice
.include netlist/logic_buffers.spice
.include sequence_chain.spice

.control
save v(VSET) v(xdut.DAC) i(Vdda) i(Vddd)
tran 4n 24u uic
wrdata sequence.dat v(VSET) v(xdut.DAC) i(Vdda) i(Vddd)
.endc
.end
