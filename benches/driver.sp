* driver: unit 0 of unit_array switched by its latch driver, both edges of ON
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
* Units 1 to 7 stay on their dump to VSS. TEST0 steers unit 0's dump to ATEST, a pin that
* carries that current alone, whereas the VSS pin also returns the drivers' supply current.
Vph1 ph1_src 0 {vddd}
Rph1 ph1_src ph1 100
Von0 on0_src 0 pwl(0 0 0.5u 0 0.5002u {vddd} 1.5u {vddd} 1.5002u 0)
Ron0 on0_src on0 100
Ron1 on1 0 100
Ron2 on2 0 100
Ron3 on3 0 100
Ron4 on4 0 100
Ron5 on5 0 100
Ron6 on6 0 100
Ron7 on7 0 100
Vtest0 test0_src 0 {vddd}
Rtest0 test0_src test0 100
Rtest1 test1 0 100
Rtest2 test2 0 100
Rtest3 test3 0 100
Rtest4 test4 0 100
Rtest5 test5 0 100
Rtest6 test6 0 100
Rtest7 test7 0 100

* ARRAY
Xarray vbp vbpc on0 on1 on2 on3 on4 on5 on6 on7 test0 test1 test2 test3 test4 test5 test6 test7
+ ph1 dac_port atest_port vdda vddd 0 unit_array

* LOADS
* Zero-volt ammeters in the array's DAC and ATEST pins. ATEST is held at 0 V, not at its
* test-mode 0.2 V, so that the steered dump path (two NMOS into 0 V) matches the path to VSS.
VIDAC dac_port dac 0
VIDUMP atest_port 0 0
Vdac dac 0 0.2

.control
set num_threads=1
save i(VIDAC) i(VIDUMP) v(xarray.go0) v(xarray.gd0) v(vddd)
tran 20p 2u 0 1n

let vtop = 0.9*v(vddd)[0]
let vbottom = 0.1*v(vddd)[0]
meas tran go_fall_s trig v(xarray.go0) val=vtop fall=1 targ v(xarray.go0) val=vbottom fall=1
meas tran gd_rise_s trig v(xarray.gd0) val=vbottom rise=1 targ v(xarray.gd0) val=vtop rise=1
meas tran gd_fall_s trig v(xarray.gd0) val=vtop fall=1 targ v(xarray.gd0) val=vbottom fall=1
meas tran go_rise_s trig v(xarray.go0) val=vbottom rise=1 targ v(xarray.go0) val=vtop rise=1
let go_fall_ns = go_fall_s*1e9
let gd_rise_ns = gd_rise_s*1e9
let gd_fall_ns = gd_fall_s*1e9
let go_rise_ns = go_rise_s*1e9
print go_fall_ns gd_rise_ns gd_fall_ns go_rise_ns

* OWN CROSSOVER CHECK
let total = i(VIDAC) + i(VIDUMP)
let below = total lt 5u
let below_time = integ(below)
meas tran below_half_unit_s find below_time at=2u
meas tran total_min_a min total from=0.2u to=2u
let total_min_ua = total_min_a*1e6
print total_min_ua

wrdata driver.dat i(VIDAC) i(VIDUMP)
.endc
.end
