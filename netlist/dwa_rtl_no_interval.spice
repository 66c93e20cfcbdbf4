* dwa_rtl: the DWA RTL with its start-up interval at 0 (product value 48 cycles), for the decks that start after it
* $ROOT is the project root, which the sign-off command fills in.
.model dwa_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa_cosim_no_interval.vvp"]
