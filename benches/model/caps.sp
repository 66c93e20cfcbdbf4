* model: every cap_cmim of sc_network and vset_filter alone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* CAPACITORS
* One line for each cap_cmim of sc_network (c_) and vset_filter (cf_), sized as in the netlist;
* model/bench.py stops when the two differ. Each takes 1 V of AC, so C = |Im(I)| / (2 pi f).
Vc_xcin p_c_xcin 0 dc 0 ac 1
Xc_xcin p_c_xcin 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
Vc_xcfb p_c_xcfb 0 dc 0 ac 1
Xc_xcfb p_c_xcfb 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
Vc_xcd p_c_xcd 0 dc 0 ac 1
Xc_xcd p_c_xcd 0 cap_cmim w=13.72e-6 l=13.72e-6 m=1
Vc_xcoff p_c_xcoff 0 dc 0 ac 1
Xc_xcoff p_c_xcoff 0 cap_cmim w=8.161e-6 l=8.161e-6 m=1
Vc_xci1 p_c_xci1 0 dc 0 ac 1
Xc_xci1 p_c_xci1 0 cap_cmim w=21.7e-6 l=21.7e-6 m=1
Vc_xcc p_c_xcc 0 dc 0 ac 1
Xc_xcc p_c_xcc 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
Vc_xci2 p_c_xci2 0 dc 0 ac 1
Xc_xci2 p_c_xci2 0 cap_cmim w=17.65e-6 l=17.65e-6 m=1
Vc_xcl2 p_c_xcl2 0 dc 0 ac 1
Xc_xcl2 p_c_xcl2 0 cap_cmim w=36.46e-6 l=36.46e-6 m=1
Vc_xcl1 p_c_xcl1 0 dc 0 ac 1
Xc_xcl1 p_c_xcl1 0 cap_cmim w=25.7e-6 l=25.7e-6 m=1
Vc_xcs1 p_c_xcs1 0 dc 0 ac 1
Xc_xcs1 p_c_xcs1 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1
Vcf_xc1 p_cf_xc1 0 dc 0 ac 1
Xcf_xc1 p_cf_xc1 0 cap_cmim w=50e-6 l=50e-6 m=1
Vcf_xc2 p_cf_xc2 0 dc 0 ac 1
Xcf_xc2 p_cf_xc2 0 cap_cmim w=50e-6 l=50e-6 m=1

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
