* model: noise of OTA1 in unity gain on SUM1 with its load in PH1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../netlist/biquad.spice

* CONDITIONS
* conditions.spice in the run folder, written by model/bench.py, replaces these defaults:
* the all-on current of the units, and OUT2 at level 8.
.param rdac_current=80u out2_level=0.703
.include $SIGNOFF_DIR/conditions.spice

* SUPPLIES AND BIAS
Vdda vdda_src 0 {vdd}
Rvdda vdda_src VDDA 1
Vddd vddd_src 0 {vddd}
Rvddd vddd_src VDDD 1
Iref IREF 0 1e-05
Vvcm vcm_src 0 0.6
Rvcm vcm_src VCM 50
Xbias IREF VBP VBPC VBN VBNC VBPO VBPCO VDDA 0 bias_mirror

* NETWORK IN PH1
VPH1 PH1 0 {vddd}
VPH1B PH1B 0 {0}
VPH1E PH1E 0 {vddd}
VPH1EB PH1EB 0 {0}
VPH2 PH2 0 {0}
VPH2B PH2B 0 {vddd}
VPH2E PH2E 0 {0}
VPH2EB PH2EB 0 {vddd}
Idac 0 DAC {rdac_current}
Xrdac DAC 0 rdac
Xnetwork DAC VCM SUM1 OUT1 OA1 SUM2 OUT2 OUT2S PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB VDDD 0 sc_network
Xfilter OUT2S VSET 0 VDDD 0 vset_filter
Xwire OA1 OUT1 OUT2 0 biquad_wire
Cgate VSET 0 2e-12
Vout2 OUT2 0 {out2_level}
Lout1 OUT1 VCM 1e9
Lsum2 SUM2 VCM 1e9

* OTA1 IN UNITY GAIN
Xota1 VCM SUM1 OA1 VBN VBNC VBPO VBPCO VDDA 0 ota

* NOISE REFERENCE
* ngspice needs an input source with an AC value; this one drives nothing.
Vref ref 0 dc 0 ac 1
Cref ref 0 1p

* The band runs from 1 kHz, below which the double sampling cancels the noise, to 10 GHz.
.control
op
noise v(SUM1) Vref dec 20 1k 10g 1
setplot noise2
print all
.endc
.end
