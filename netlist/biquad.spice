.include ota.spice

.subckt biquad DAC VCM CLK HOLD VSET CLKL PH1 VBN VBNC VBPO VBPCO VDDA VDDD VSS
Xclock CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CLKL VDDD VSS clock_gen
Xnetwork DAC VCM SUM1 OUT1 OA1 SUM2 OUT2 OUT2S PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB VDDD VSS sc_network
Xota1 VCM SUM1 OA1 VBN VBNC VBPO VBPCO VDDA VSS ota
Xota2 VCM SUM2 OUT2 VBN VBNC VBPO VBPCO VDDA VSS ota2
Xfilter OUT2S VSET HOLD VDDD VSS vset_filter
Xwire OA1 OUT1 OUT2 VSS biquad_wire
.ends biquad

* WIRE LOAD
* Estimated before layout: OUT2 runs to CFB, CL2 and the filter, OUT1 to CC and CD, OA1 to its two switches.
.subckt biquad_wire OA1 OUT1 OUT2 VSS
XCW0 OA1 VSS cparasitic C=10f
XCW1 OUT1 VSS cparasitic C=20f
XCW2 OUT2 VSS cparasitic C=50f
.ends biquad_wire
