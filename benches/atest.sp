* atest: each unit into the DAC node, then steered to ATEST
.param vdd=1.2 vddd=1.2
.include netlist/unit_array.spice

* SUPPLIES
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 1
Vddd vddd_src 0 {vddd}
Rddd vddd_src vddd 1

* BIAS
Iref iref 0 10u
Xbias iref vbp vbpc vbn vbnc vbpo vbpco vdda 0 bias_mirror

* CONTROLS
* PH1 is held high, as while CLK is low, so every latch is transparent.
Vph1 ph1_src 0 {vddd}
Rph1 ph1_src ph1 100
Von0 on0_src 0 0
Von1 on1_src 0 0
Von2 on2_src 0 0
Von3 on3_src 0 0
Von4 on4_src 0 0
Von5 on5_src 0 0
Von6 on6_src 0 0
Von7 on7_src 0 0
Ron0 on0_src on0 100
Ron1 on1_src on1 100
Ron2 on2_src on2 100
Ron3 on3_src on3 100
Ron4 on4_src on4 100
Ron5 on5_src on5 100
Ron6 on6_src on6 100
Ron7 on7_src on7 100
Vtest0 test0_src 0 0
Vtest1 test1_src 0 0
Vtest2 test2_src 0 0
Vtest3 test3_src 0 0
Vtest4 test4_src 0 0
Vtest5 test5_src 0 0
Vtest6 test6_src 0 0
Vtest7 test7_src 0 0
Rtest0 test0_src test0 100
Rtest1 test1_src test1 100
Rtest2 test2_src test2 100
Rtest3 test3_src test3 100
Rtest4 test4_src test4 100
Rtest5 test5_src test5 100
Rtest6 test6_src test6 100
Rtest7 test7_src test7 100

* ARRAY AND LOAD
Xarray vbp vbpc on0 on1 on2 on3 on4 on5 on6 on7 test0 test1 test2 test3 test4 test5 test6 test7
+ ph1 dac_array atest vdda vddd 0 unit_array
VIDAC dac_array dac 0
Xload dac 0 rdac
Vatest atest_src 0 0.2
Ratest atest_src atest 1

* SOLVER
.include cold_op.spice

.control
set num_threads=1
op
set logic_high = $&v(vddd_src)

foreach unit 0 1 2 3 4 5 6 7
  alter von$unit dc = $logic_high
  op
  let i_dac$unit = i(VIDAC)
  print i_dac$unit
  alter von$unit dc = 0

  alter vtest$unit dc = $logic_high
  op
  let i_atest$unit = i(Vatest)
  print i_atest$unit
  alter vtest$unit dc = 0
end
.endc
.end
