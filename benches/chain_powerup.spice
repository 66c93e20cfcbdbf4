* POWER-UP
* The deck's supplies and these references ramp up over 200 ns from zero, and the run starts
* there (uic). RST_N is held low for the first two cycles.
Iref IREF 0 pwl(0 0 200n 10u)
Vvcm vcm_src 0 pwl(0 0 200n 0.6)
Vatest atest_src 0 pwl(0 0 200n 0.2)
Vrst rst_src 0 pwl(0 0 1u 0 1.0005u {vddd})
