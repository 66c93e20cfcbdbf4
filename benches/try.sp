* try
.param vdd=1.2
Xr dac 0 rdac
I1 0 dac 80u
.control
op
print v(dac)
let r = v(dac)/80u
print r
.endc
.end
