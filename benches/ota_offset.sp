* ota_offset: input-referred offset of both biquad OTAs, each in unity feedback at VCM
.param vdd=1.2
.include netlist/ota.spice

* SUPPLY AND REFERENCES
Vdda VDDA 0 {vdd}
Iref IREF 0 10u
Vvcm VCM 0 0.6

* BIAS AND OTAS
* Both OTAs share one bias mirror, as in the biquad, and carry the capacitors of the biquad's
* output nodes. Only an operating point is run, so the loads carry no current.
Xbias IREF VBP VBPC VBN VBNC VBPO VBPCO VDDA 0 bias_mirror
Xota1 VCM OUT1 OUT1 VBN VBNC VBPO VBPCO VDDA 0 ota
Xota2 VCM OUT2 OUT2 VBN VBNC VBPO VBPCO VDDA 0 ota2
Cload1 OUT1 0 1.1p
Cload2 OUT2 0 2.3p

.control
set num_threads=1
op
let ota1_offset_mv = 1e3*(v(OUT1) - v(VCM))
let ota2_offset_mv = 1e3*(v(OUT2) - v(VCM))
print ota1_offset_mv ota2_offset_mv

* PAIR TRANSCONDUCTANCES
* For referring each pair's threshold spread to the input (OTA1, left side).
let gm_input_us = 1e6*@n.xota1.xcore.xm1.nsg13_lv_nmos[gm]
let gm_fold_us = 1e6*@n.xota1.xcore.xm4.nsg13_lv_pmos[gm]
let gm_mirror_us = 1e6*@n.xota1.xcore.xm10.nsg13_lv_nmos[gm]
print gm_input_us gm_fold_us gm_mirror_us
.endc
.end
