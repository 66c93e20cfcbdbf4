* model: rdac, the vset_filter resistor and the sc_network switches
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* CONDITIONS
* conditions.spice in the run folder, written by model/bench.py, replaces these defaults:
* the all-on current of the units, and the DAC node and OUT2 at level 8.
.param rdac_current=80u dac_level=0.4 out2_level=0.703
.include $SIGNOFF_DIR/conditions.spice
.csparam rdac_current={rdac_current}

Vddd VDDD 0 {vddd}

* RDAC
Irdac 0 rdac_top {rdac_current}
Xrdac rdac_top 0 rdac

* VSET FILTER
Vfin fin 0 {out2_level}
Vfout fout 0 {out2_level - 1m}
Xfilter fin fout 0 VDDD 0 vset_filter

* SWITCHES
* Each group of sc_network alone, its gates on and 1 mV across it at its port's working level.
* The transistors are sized as in the netlist, and model/bench.py stops when the two differ.
Vb_ron_tin_dac_ph1 b_ron_tin_dac_ph1 0 {dac_level}
Va_ron_tin_dac_ph1 a_ron_tin_dac_ph1 0 {dac_level + 1m}
XMNIN_ron_tin_dac_ph1 a_ron_tin_dac_ph1 VDDD b_ron_tin_dac_ph1 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
Vb_ron_tin_vcm_ph2 b_ron_tin_vcm_ph2 0 0.6
Va_ron_tin_vcm_ph2 a_ron_tin_vcm_ph2 0 0.601
XMNINR_ron_tin_vcm_ph2 a_ron_tin_vcm_ph2 VDDD b_ron_tin_vcm_ph2 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMPINR_ron_tin_vcm_ph2 b_ron_tin_vcm_ph2 0 a_ron_tin_vcm_ph2 VDDD sg13_lv_pmos w=2u l=0.3u ng=1 m=1
Vb_ron_tfb_out2_ph2 b_ron_tfb_out2_ph2 0 {out2_level}
Va_ron_tfb_out2_ph2 a_ron_tfb_out2_ph2 0 {out2_level + 1m}
XMNFBS_ron_tfb_out2_ph2 a_ron_tfb_out2_ph2 VDDD b_ron_tfb_out2_ph2 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMPFBS_ron_tfb_out2_ph2 b_ron_tfb_out2_ph2 0 a_ron_tfb_out2_ph2 VDDD sg13_lv_pmos w=2u l=0.3u ng=1 m=1
Vb_ron_tfb_vcm_ph1 b_ron_tfb_vcm_ph1 0 0.6
Va_ron_tfb_vcm_ph1 a_ron_tfb_vcm_ph1 0 0.601
XMNFBR_ron_tfb_vcm_ph1 a_ron_tfb_vcm_ph1 VDDD b_ron_tfb_vcm_ph1 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMPFBR_ron_tfb_vcm_ph1 b_ron_tfb_vcm_ph1 0 a_ron_tfb_vcm_ph1 VDDD sg13_lv_pmos w=2u l=0.3u ng=1 m=1
Vb_ron_td_out1_ph2 b_ron_td_out1_ph2 0 0.6
Va_ron_td_out1_ph2 a_ron_td_out1_ph2 0 0.601
XMNDS_ron_td_out1_ph2 a_ron_td_out1_ph2 VDDD b_ron_td_out1_ph2 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMPDS_ron_td_out1_ph2 b_ron_td_out1_ph2 0 a_ron_td_out1_ph2 VDDD sg13_lv_pmos w=2u l=0.3u ng=1 m=1
Vb_ron_td_vcm_ph1 b_ron_td_vcm_ph1 0 0.6
Va_ron_td_vcm_ph1 a_ron_td_vcm_ph1 0 0.601
XMNDR_ron_td_vcm_ph1 a_ron_td_vcm_ph1 VDDD b_ron_td_vcm_ph1 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMPDR_ron_td_vcm_ph1 b_ron_td_vcm_ph1 0 a_ron_td_vcm_ph1 VDDD sg13_lv_pmos w=2u l=0.3u ng=1 m=1
Vb_ron_toff_vss_ph2 b_ron_toff_vss_ph2 0 0
Va_ron_toff_vss_ph2 a_ron_toff_vss_ph2 0 1m
XMNOFS_ron_toff_vss_ph2 a_ron_toff_vss_ph2 VDDD b_ron_toff_vss_ph2 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
Vb_ron_toff_vcm_ph1 b_ron_toff_vcm_ph1 0 0.6
Va_ron_toff_vcm_ph1 a_ron_toff_vcm_ph1 0 0.601
XMNOFR_ron_toff_vcm_ph1 a_ron_toff_vcm_ph1 VDDD b_ron_toff_vcm_ph1 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMPOFR_ron_toff_vcm_ph1 b_ron_toff_vcm_ph1 0 a_ron_toff_vcm_ph1 VDDD sg13_lv_pmos w=2u l=0.3u ng=1 m=1
Vb_ron_b1_sum1_ph1e b_ron_b1_sum1_ph1e 0 0.6
Va_ron_b1_sum1_ph1e a_ron_b1_sum1_ph1e 0 0.601
XMNB1U_ron_b1_sum1_ph1e a_ron_b1_sum1_ph1e VDDD b_ron_b1_sum1_ph1e 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMPB1U_ron_b1_sum1_ph1e b_ron_b1_sum1_ph1e 0 a_ron_b1_sum1_ph1e VDDD sg13_lv_pmos w=1.3u l=0.3u ng=1 m=1
Vb_ron_b1_sum1_ph2e b_ron_b1_sum1_ph2e 0 0.6
Va_ron_b1_sum1_ph2e a_ron_b1_sum1_ph2e 0 0.601
XMNB1S_ron_b1_sum1_ph2e a_ron_b1_sum1_ph2e VDDD b_ron_b1_sum1_ph2e 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMPB1S_ron_b1_sum1_ph2e b_ron_b1_sum1_ph2e 0 a_ron_b1_sum1_ph2e VDDD sg13_lv_pmos w=1.3u l=0.3u ng=1 m=1
Vb_ron_tc_out1_ph1 b_ron_tc_out1_ph1 0 0.6
Va_ron_tc_out1_ph1 a_ron_tc_out1_ph1 0 0.601
XMNCS_ron_tc_out1_ph1 a_ron_tc_out1_ph1 VDDD b_ron_tc_out1_ph1 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMPCS_ron_tc_out1_ph1 b_ron_tc_out1_ph1 0 a_ron_tc_out1_ph1 VDDD sg13_lv_pmos w=2u l=0.3u ng=1 m=1
Vb_ron_tc_vcm_ph2 b_ron_tc_vcm_ph2 0 0.6
Va_ron_tc_vcm_ph2 a_ron_tc_vcm_ph2 0 0.601
XMNCR_ron_tc_vcm_ph2 a_ron_tc_vcm_ph2 VDDD b_ron_tc_vcm_ph2 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMPCR_ron_tc_vcm_ph2 b_ron_tc_vcm_ph2 0 a_ron_tc_vcm_ph2 VDDD sg13_lv_pmos w=2u l=0.3u ng=1 m=1
Vb_ron_b2_vcm_ph1e b_ron_b2_vcm_ph1e 0 0.6
Va_ron_b2_vcm_ph1e a_ron_b2_vcm_ph1e 0 0.601
XMNB2R_ron_b2_vcm_ph1e a_ron_b2_vcm_ph1e VDDD b_ron_b2_vcm_ph1e 0 sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XMPB2R_ron_b2_vcm_ph1e b_ron_b2_vcm_ph1e 0 a_ron_b2_vcm_ph1e VDDD sg13_lv_pmos w=0.65u l=0.3u ng=1 m=1
Vb_ron_b2_sum2_ph2e b_ron_b2_sum2_ph2e 0 0.6
Va_ron_b2_sum2_ph2e a_ron_b2_sum2_ph2e 0 0.601
XMNB2S_ron_b2_sum2_ph2e a_ron_b2_sum2_ph2e VDDD b_ron_b2_sum2_ph2e 0 sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XMPB2S_ron_b2_sum2_ph2e b_ron_b2_sum2_ph2e 0 a_ron_b2_sum2_ph2e VDDD sg13_lv_pmos w=0.65u l=0.3u ng=1 m=1
Vb_ron_oa1_sum1_ph1e b_ron_oa1_sum1_ph1e 0 0.6
Va_ron_oa1_sum1_ph1e a_ron_oa1_sum1_ph1e 0 0.601
XMNUG_ron_oa1_sum1_ph1e a_ron_oa1_sum1_ph1e VDDD b_ron_oa1_sum1_ph1e 0 sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1
XMPUG_ron_oa1_sum1_ph1e b_ron_oa1_sum1_ph1e 0 a_ron_oa1_sum1_ph1e VDDD sg13_lv_pmos w=1.735u l=0.3u ng=1 m=1
Vb_ron_oa1_out1_ph2e b_ron_oa1_out1_ph2e 0 0.6
Va_ron_oa1_out1_ph2e a_ron_oa1_out1_ph2e 0 0.601
XMNO1_ron_oa1_out1_ph2e a_ron_oa1_out1_ph2e VDDD b_ron_oa1_out1_ph2e 0 sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMPO1_ron_oa1_out1_ph2e b_ron_oa1_out1_ph2e 0 a_ron_oa1_out1_ph2e VDDD sg13_lv_pmos w=1.68u l=0.3u ng=1 m=1
Vb_ron_out2s_out2_ph1 b_ron_out2s_out2_ph1 0 {out2_level}
Va_ron_out2s_out2_ph1 a_ron_out2s_out2_ph1 0 {out2_level + 1m}
XMNOS_ron_out2s_out2_ph1 b_ron_out2s_out2_ph1 VDDD a_ron_out2s_out2_ph1 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMPOS_ron_out2s_out2_ph1 b_ron_out2s_out2_ph1 0 a_ron_out2s_out2_ph1 VDDD sg13_lv_pmos w=2u l=0.3u ng=1 m=1

.control
op
let rdac_ohm = v(rdac_top)/rdac_current
print rdac_ohm
let filter_ohm = 0.001/abs(i(vfout))
print filter_ohm
let ron_tin_dac_ph1 = 0.001/abs(i(va_ron_tin_dac_ph1))
print ron_tin_dac_ph1
let ron_tin_vcm_ph2 = 0.001/abs(i(va_ron_tin_vcm_ph2))
print ron_tin_vcm_ph2
let ron_tfb_out2_ph2 = 0.001/abs(i(va_ron_tfb_out2_ph2))
print ron_tfb_out2_ph2
let ron_tfb_vcm_ph1 = 0.001/abs(i(va_ron_tfb_vcm_ph1))
print ron_tfb_vcm_ph1
let ron_td_out1_ph2 = 0.001/abs(i(va_ron_td_out1_ph2))
print ron_td_out1_ph2
let ron_td_vcm_ph1 = 0.001/abs(i(va_ron_td_vcm_ph1))
print ron_td_vcm_ph1
let ron_toff_vss_ph2 = 0.001/abs(i(va_ron_toff_vss_ph2))
print ron_toff_vss_ph2
let ron_toff_vcm_ph1 = 0.001/abs(i(va_ron_toff_vcm_ph1))
print ron_toff_vcm_ph1
let ron_b1_sum1_ph1e = 0.001/abs(i(va_ron_b1_sum1_ph1e))
print ron_b1_sum1_ph1e
let ron_b1_sum1_ph2e = 0.001/abs(i(va_ron_b1_sum1_ph2e))
print ron_b1_sum1_ph2e
let ron_tc_out1_ph1 = 0.001/abs(i(va_ron_tc_out1_ph1))
print ron_tc_out1_ph1
let ron_tc_vcm_ph2 = 0.001/abs(i(va_ron_tc_vcm_ph2))
print ron_tc_vcm_ph2
let ron_b2_vcm_ph1e = 0.001/abs(i(va_ron_b2_vcm_ph1e))
print ron_b2_vcm_ph1e
let ron_b2_sum2_ph2e = 0.001/abs(i(va_ron_b2_sum2_ph2e))
print ron_b2_sum2_ph2e
let ron_oa1_sum1_ph1e = 0.001/abs(i(va_ron_oa1_sum1_ph1e))
print ron_oa1_sum1_ph1e
let ron_oa1_out1_ph2e = 0.001/abs(i(va_ron_oa1_out1_ph2e))
print ron_oa1_out1_ph2e
let ron_out2s_out2_ph1 = 0.001/abs(i(va_ron_out2s_out2_ph1))
print ron_out2s_out2_ph1
.endc
.end
