* ranked_vset: bias, unit array, DAC load, biquad and the DWA logic
* The bench includes one view of dwa_logic (netlist/dwa_logic_cosim.spice or netlist/dwa_logic_gates.spice).

.include unit_array.spice
.include biquad.spice

.subckt ranked_vset VDDA VDDD VSS IREF VCM CLK RST_N CODE0 CODE1 CODE2 CODE3
+ TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2 ATEST VSET

Xbias IREF VBP VBPC VBN VBNC VBPO VBPCO VDDA VSS bias_mirror

Xlogic CLKL RST_N CODE0 CODE1 CODE2 CODE3 TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 TEST0 TEST1 TEST2 TEST3 TEST4 TEST5 TEST6 TEST7 HOLD VDDD VSS dwa_logic

Xarray VBP VBPC ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 TEST0 TEST1 TEST2 TEST3 TEST4 TEST5 TEST6 TEST7
+ PH1 DAC ATEST VDDA VDDD VSS unit_array

Xload DAC VSS rdac

Xbq DAC VCM CLK HOLD VSET CLKL PH1 VBN VBNC VBPO VBPCO VDDA VDDD VSS biquad
.ends
