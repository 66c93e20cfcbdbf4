* REFERENCES HELD
* The run starts from an operating point with the deck's supplies and these references up, the
* DWA logic in reset and the biquad's nodes set by the deck's .ic. RST_N rises at {release}.
Iref IREF 0 10u
Vvcm vcm_src 0 0.6
Vatest atest_src 0 0.2
Vrst rst_src 0 pwl(0 0 {release} 0 {release + 0.5n} {vddd})

* DAC VOLTS OF ONE UNIT
* 10 uA into rdac at tt, scaled by the corner's rppd sheet resistance, for the deck's .ic
.param unit_v = {49.97m*rsh_rppd/260}
