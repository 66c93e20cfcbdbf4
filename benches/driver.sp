* driver: latch_driver with one unit_cell, both edges of ON
.param vdd=1.2 vddd=1.2

* SUPPLIES
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 1
Vddd vddd_src 0 {vddd}
Rddd vddd_src vddd 1

* BIAS
Iref iref 0 10u
Xbias iref vbp vbpc vbn vbnc vbpo vbpco vdda 0 bias_mirror

* CONTROLS
Vph1 ph1_src 0 {vddd}
Rph1 ph1_src ph1 100
Von on_src 0 pwl(0 0 0.5u 0 0.5002u {vddd} 1.5u {vddd} 1.5002u 0)
Ron on_src on 100
Vtestb testb_src 0 {vddd}
Rtestb testb_src testb 100
Rtest test 0 100

* DEVICE UNDER TEST
Xdrv on ph1 go gd vddd 0 latch_driver
Xunit vbp vbpc go gd test testb dac_port atest com vdda vss_port unit_cell
XCW com 0 cparasitic C=20f

* LOADS
* Zero-volt ammeters in the cell's DAC and VSS ports: the dump current returns through VSS.
VIDAC dac_port dac 0
VIDUMP vss_port 0 0
Vdac dac 0 0.2
Vatest atest 0 0.2

.control
set num_threads=1
save i(VIDAC) i(VIDUMP) v(go) v(gd) v(vddd)
tran 20p 2u 0 1n

let vtop = 0.9*v(vddd)[0]
let vbottom = 0.1*v(vddd)[0]
meas tran go_fall_s trig v(go) val=vtop fall=1 targ v(go) val=vbottom fall=1
meas tran gd_rise_s trig v(gd) val=vbottom rise=1 targ v(gd) val=vtop rise=1
meas tran gd_fall_s trig v(gd) val=vtop fall=1 targ v(gd) val=vbottom fall=1
meas tran go_rise_s trig v(go) val=vbottom rise=1 targ v(go) val=vtop rise=1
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
