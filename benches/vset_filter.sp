* vset_filter: time constant with no load and with the 2 pF gate load
.param vdd=1.2 vddd=1.2

* HOLD SWITCH OFF
Vddd VDDD 0 {vddd}

* OTA2 output stands in as a 0.3 V to 0.7 V step through 200 ohm
Vstep step_src 0 pwl(0 0.3 1u 0.3 1.001u 0.7)
Rsrc step_src in 200
Xbare in out_bare 0 VDDD 0 vset_filter
Xload in out_load 0 VDDD 0 vset_filter
Cgate out_load 0 2p

.control
save v(out_bare) v(out_load)
tran 2n 6u
meas tran t_bare when v(out_bare)=0.5528 rise=1
meas tran t_load when v(out_load)=0.5528 rise=1
let tau_unloaded_us = (t_bare - 1.001u) * 1e6
let tau_loaded_us = (t_load - 1.001u) * 1e6
print tau_unloaded_us tau_loaded_us
.endc
.end
