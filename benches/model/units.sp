* model: unit currents of the extracted array, each alone and all on
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES AND BIAS
Vdda vdda_src 0 {vdd}
Rvdda vdda_src VDDA 1
Vddd vddd_src 0 {vddd}
Rvddd vddd_src VDDD 1
Iref IREF 0 1e-05
Vvcm vcm_src 0 0.6
Rvcm vcm_src VCM 50
Xbias IREF VBP VBPC VBN VBNC VBPO VBPCO VDDA 0 bias_mirror

* CONTROLS
* PH1 is held high, as while CLK is low, so every latch is transparent.
Vph1 ph1_src 0 {vddd}
Rph1 ph1_src ph1 100
Von0 on0_src 0 0
Ron0 on0_src on0 100
Rtest0 test0 0 100
Von1 on1_src 0 0
Ron1 on1_src on1 100
Rtest1 test1 0 100
Von2 on2_src 0 0
Ron2 on2_src on2 100
Rtest2 test2 0 100
Von3 on3_src 0 0
Ron3 on3_src on3 100
Rtest3 test3 0 100
Von4 on4_src 0 0
Ron4 on4_src on4 100
Rtest4 test4 0 100
Von5 on5_src 0 0
Ron5 on5_src on5 100
Rtest5 test5 0 100
Von6 on6_src 0 0
Ron6 on6_src on6 100
Rtest6 test6 0 100
Von7 on7_src 0 0
Ron7 on7_src on7 100
Rtest7 test7 0 100

* ARRAY AND LOAD
Xarray VBP VBPC on0 on1 on2 on3 on4 on5 on6 on7 test0 test1 test2 test3 test4 test5 test6 test7
+ ph1 dac_array atest VDDA VDDD 0 unit_array
VIDAC dac_array dac 0
Xload dac 0 rdac
Vatest atest_src 0 0.2
Ratest atest_src atest 1

* SOLVER
.include ../cold_op.spice

.control
op
set logic_high = $&v(vddd_src)
foreach unit 0 1 2 3 4 5 6 7
  alter von$unit dc = $logic_high
  op
  let i_unit$unit = i(VIDAC)
  let v_unit$unit = v(dac)
  print i_unit$unit v_unit$unit
  alter von$unit dc = 0
end
foreach unit 0 1 2 3 4 5 6 7
  alter von$unit dc = $logic_high
end
op
let i_all = i(VIDAC)
let v_all = v(dac)
print i_all
print v_all
.endc
.end
