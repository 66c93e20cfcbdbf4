LEAVES := bias_mirror unit_cell latch_driver rdac ota clock_gen sc_network vset_filter
XSCHEM_LEAVES := $(filter $(LEAVES),$(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS := $(XSCHEM_LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# xschem comments out the .subckt lines of its top cell, so they are restored for the levels above
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

clean:
	rm -rf build
