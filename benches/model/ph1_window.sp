* model: the RC joined to OUT2 for one PH1 window, OTA2 holding OUT2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../netlist/biquad.spice

* CONDITIONS
* conditions.spice in the run folder, written by model/bench.py, replaces these defaults:
* the all-on current of the units, OUT2 at level 8 and the width of PH1.
.param rdac_current=80u out2_level=0.703 ph1_width=240n
.include $SIGNOFF_DIR/conditions.spice
.csparam window_end={10n + ph1_width}
.csparam stop={10n + ph1_width + 10n}

* SUPPLIES AND BIAS
Vdda vdda_src 0 {vdd}
Rvdda vdda_src VDDA 1
Vddd vddd_src 0 {vddd}
Rvddd vddd_src VDDD 1
Iref IREF 0 1e-05
Vvcm vcm_src 0 0.6
Rvcm vcm_src VCM 50
Xbias IREF VBP VBPC VBN VBNC VBPO VBPCO VDDA 0 bias_mirror

* NETWORK IN PH1, THE RC JOINED AT 10 NS
* OTA2's output resistance rises with frequency, so the RC is read over one PH1 width itself:
* VSET starts 0.1 V under OUT2. PH1E is high from the start, so OTA1 and the summing nodes rest.
VPH1 PH1 0 pwl(0 0 10n 0 10.1n {vddd})
VPH1B PH1B 0 pwl(0 {vddd} 10n {vddd} 10.1n 0)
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
Lout1 OUT1 VCM 1e9

* OTAS: OTA1 in unity gain, OTA2 holding OUT2 through CI2 with SUM2 floating
Xota1 VCM SUM1 OA1 VBN VBNC VBPO VBPCO VDDA 0 ota
Xota2 VCM SUM2 OUT2 VBN VBNC VBPO VBPCO VDDA 0 ota2
.ic v(SUM2)=0.6 v(OUT2)={out2_level} v(OUT2S)={out2_level - 0.1} v(VSET)={out2_level - 0.1}

.control
tran 0.5n $&stop
meas tran window_out2_v find v(OUT2) at=10n
meas tran window_start_v find v(VSET) at=10n
meas tran window_end_v find v(VSET) at=window_end
meas tran window_sum2_v find v(SUM2) at=10n
meas tran dip_out2_v find v(OUT2) at=window_end
meas tran dip_sum2_v find v(SUM2) at=window_end
print window_out2_v window_start_v window_end_v
print window_sum2_v dip_out2_v dip_sum2_v
.endc
.end
