# Design notes

Failures met while building the chain, with their cause and fix.

## Logic and netlisting

- **The DWA outputs stayed at zero in the first co-simulation.** d_cosim gives the first node of its input and output lists the top bit of the Verilog vector, so the clock landed on TEST_SEL2 and the logic never clocked. The node lists in `netlist/dwa_logic_cosim.spice` now run from the top bit down, and a 5 us run with code 5 gave the expected rotation (bits 0 to 4, then 5 to 1, then 2 to 6).
- **In the full chain the DWA pointer stepped by two and left units on** (levels bench: level 1 climbed to four units, INL 149 mV; ripple 12.2 mV). The input bridges had a band from 0.45 to 0.55 VDDD in which an input reads X. The clock generator's CLKL edge put time points inside that band, and Verilog counts both 0 to X and X to 1 as rising edges. The bridges now have a single threshold at VDDD/2, and a 5 us probe of the chain showed one unit stepping round as expected.
- **xschem kept the `.subckt` line of a leaf commented out** even with `top_subckt` set in the rc file, so the hand-written levels above could not instantiate it. The Makefile restores the `.subckt` and `.ends` lines and drops `.end` after netlisting.
