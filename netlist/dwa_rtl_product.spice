* dwa_rtl: the product build of the DWA RTL, with its start-up interval of 48 cycles
* $ROOT is the project root, which the sign-off command fills in.
.model dwa_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa_cosim.vvp"]
