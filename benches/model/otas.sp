* model: DC gain and unity-gain frequency of both OTAs with their loads in PH2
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

* SOLVER
* A direct Newton try from cold met a singular matrix at ff_hot before gmin stepping solved
* the op, so the op starts with gmin stepping.
.option noopiter

* NETWORK IN PH2
VPH1 PH1 0 {0}
VPH1B PH1B 0 {vddd}
VPH1E PH1E 0 {0}
VPH1EB PH1EB 0 {vddd}
VPH2 PH2 0 {vddd}
VPH2B PH2B 0 {0}
VPH2E PH2E 0 {vddd}
VPH2EB PH2EB 0 {0}
Idac 0 DAC {rdac_current}
Xrdac DAC 0 rdac
Vsum1 SUM1 VCM 0
Vsum2 SUM2 VCM 0
Xnetwork DAC VCM SUM1 OUT1 OA1 SUM2 OUT2 OUT2S PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB VDDD 0 sc_network
Xfilter OUT2S VSET 0 VDDD 0 vset_filter
Xwire OA1 OUT1 OUT2 0 biquad_wire
Cgate VSET 0 2e-12

* The RC floats in PH2, so 1 GH gives it OUT2's DC level and no AC load.
Lfilter VSET OUT2 1e9

* OTAS
* Each inverting input takes the AC source through 1 F and its own output through 1 GH, so the
* loop is closed at DC only; Vshift2 holds OUT2 at its level-8 value. OTA1's gain is read on OUT1,
* behind the PH2 switch from OA1, as CI1 sees it.
Xota1 VCM INN1 OA1 VBN VBNC VBPO VBPCO VDDA 0 ota
Xota2 VCM INN2 OUT2 VBN VBNC VBPO VBPCO VDDA 0 ota2
Vshift1 OUT1 fb1 0
Lfb1 fb1 INN1 1e9
Cac1 INN1 ac1 1
Vac1 ac1 0 dc 0 ac 1
Vshift2 OUT2 fb2 {out2_level - 0.6}
Lfb2 fb2 INN2 1e9
Cac2 INN2 ac2 1
Vac2 ac2 0 dc 0 ac 1

.control
op
let ota1_out_v = v(out1)
let ota2_out_v = v(out2)
print ota1_out_v
print ota2_out_v
ac dec 20 10 1g
let gain1 = db(v(out1)/v(inn1))
let gain2 = db(v(out2)/v(inn2))
meas ac ota1_ugf_hz when gain1=0 cross=last
meas ac ota2_ugf_hz when gain2=0 cross=last
let ota1_gain = mag(v(out1)[0]/v(inn1)[0])
let ota2_gain = mag(v(out2)[0]/v(inn2)[0])
print ota1_gain
print ota2_gain
print ota1_ugf_hz
print ota2_ugf_hz
.endc
.end
