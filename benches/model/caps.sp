* model: every cap_cmim of sc_network and vset_filter alone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* CONDITIONS
* conditions.spice in the run folder, written by model/bench.py, replaces these defaults with the
* sizes in the netlist; the bench stops when the netlist holds another cap_cmim or lacks one.
.param c_xcin_w=11.5e-6 c_xcin_l=11.5e-6 c_xcin_m=1
.param c_xcfb_w=11.5e-6 c_xcfb_l=11.5e-6 c_xcfb_m=1
.param c_xcd_w=13.72e-6 c_xcd_l=13.72e-6 c_xcd_m=1
.param c_xcoff_w=8.161e-6 c_xcoff_l=8.161e-6 c_xcoff_m=1
.param c_xci1_w=21.7e-6 c_xci1_l=21.7e-6 c_xci1_m=1
.param c_xcc_w=11.5e-6 c_xcc_l=11.5e-6 c_xcc_m=1
.param c_xci2_w=17.65e-6 c_xci2_l=17.65e-6 c_xci2_m=1
.param c_xcl2_w=36.46e-6 c_xcl2_l=36.46e-6 c_xcl2_m=1
.param c_xcl1_w=25.7e-6 c_xcl1_l=25.7e-6 c_xcl1_m=1
.param c_xcs1_w=18.2e-6 c_xcs1_l=18.2e-6 c_xcs1_m=1
.param cf_xc1_w=50e-6 cf_xc1_l=50e-6 cf_xc1_m=1
.param cf_xc2_w=50e-6 cf_xc2_l=50e-6 cf_xc2_m=1
.include $SIGNOFF_DIR/conditions.spice

* CAPACITORS
* Each cap_cmim of sc_network (c_) and vset_filter (cf_) alone, 1 V of AC across it: C = |Im(I)| / (2 pi f).
Vc_xcin p_c_xcin 0 dc 0 ac 1
Xc_xcin p_c_xcin 0 cap_cmim w={c_xcin_w} l={c_xcin_l} m={c_xcin_m}
Vc_xcfb p_c_xcfb 0 dc 0 ac 1
Xc_xcfb p_c_xcfb 0 cap_cmim w={c_xcfb_w} l={c_xcfb_l} m={c_xcfb_m}
Vc_xcd p_c_xcd 0 dc 0 ac 1
Xc_xcd p_c_xcd 0 cap_cmim w={c_xcd_w} l={c_xcd_l} m={c_xcd_m}
Vc_xcoff p_c_xcoff 0 dc 0 ac 1
Xc_xcoff p_c_xcoff 0 cap_cmim w={c_xcoff_w} l={c_xcoff_l} m={c_xcoff_m}
Vc_xci1 p_c_xci1 0 dc 0 ac 1
Xc_xci1 p_c_xci1 0 cap_cmim w={c_xci1_w} l={c_xci1_l} m={c_xci1_m}
Vc_xcc p_c_xcc 0 dc 0 ac 1
Xc_xcc p_c_xcc 0 cap_cmim w={c_xcc_w} l={c_xcc_l} m={c_xcc_m}
Vc_xci2 p_c_xci2 0 dc 0 ac 1
Xc_xci2 p_c_xci2 0 cap_cmim w={c_xci2_w} l={c_xci2_l} m={c_xci2_m}
Vc_xcl2 p_c_xcl2 0 dc 0 ac 1
Xc_xcl2 p_c_xcl2 0 cap_cmim w={c_xcl2_w} l={c_xcl2_l} m={c_xcl2_m}
Vc_xcl1 p_c_xcl1 0 dc 0 ac 1
Xc_xcl1 p_c_xcl1 0 cap_cmim w={c_xcl1_w} l={c_xcl1_l} m={c_xcl1_m}
Vc_xcs1 p_c_xcs1 0 dc 0 ac 1
Xc_xcs1 p_c_xcs1 0 cap_cmim w={c_xcs1_w} l={c_xcs1_l} m={c_xcs1_m}
Vcf_xc1 p_cf_xc1 0 dc 0 ac 1
Xcf_xc1 p_cf_xc1 0 cap_cmim w={cf_xc1_w} l={cf_xc1_l} m={cf_xc1_m}
Vcf_xc2 p_cf_xc2 0 dc 0 ac 1
Xcf_xc2 p_cf_xc2 0 cap_cmim w={cf_xc2_w} l={cf_xc2_l} m={cf_xc2_m}

.control
ac lin 1 1meg 1meg
let c_xcin = abs(imag(i(vc_xcin)))/(2*pi*1e6)
print c_xcin
let c_xcfb = abs(imag(i(vc_xcfb)))/(2*pi*1e6)
print c_xcfb
let c_xcd = abs(imag(i(vc_xcd)))/(2*pi*1e6)
print c_xcd
let c_xcoff = abs(imag(i(vc_xcoff)))/(2*pi*1e6)
print c_xcoff
let c_xci1 = abs(imag(i(vc_xci1)))/(2*pi*1e6)
print c_xci1
let c_xcc = abs(imag(i(vc_xcc)))/(2*pi*1e6)
print c_xcc
let c_xci2 = abs(imag(i(vc_xci2)))/(2*pi*1e6)
print c_xci2
let c_xcl2 = abs(imag(i(vc_xcl2)))/(2*pi*1e6)
print c_xcl2
let c_xcl1 = abs(imag(i(vc_xcl1)))/(2*pi*1e6)
print c_xcl1
let c_xcs1 = abs(imag(i(vc_xcs1)))/(2*pi*1e6)
print c_xcs1
let cf_xc1 = abs(imag(i(vcf_xc1)))/(2*pi*1e6)
print cf_xc1
let cf_xc2 = abs(imag(i(vcf_xc2)))/(2*pi*1e6)
print cf_xc2
.endc
.end
