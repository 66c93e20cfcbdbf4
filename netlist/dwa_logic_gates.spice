* dwa_logic: the DWA pointer mapped by Yosys to the kit's cells, for the power bench
* build/netlist/dwa_gates_no_interval.spice (make gates, the start-up interval at 0) and
* netlist/logic_buffers.spice must be included too.

.subckt dwa_logic CLKL RST_N CODE0 CODE1 CODE2 CODE3 TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 TEST0 TEST1 TEST2 TEST3 TEST4 TEST5 TEST6 TEST7 HOLD VDDD VSS
Xcore CLKL RST_N CODE0 CODE1 CODE2 CODE3 TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2
+ q_on0 q_on1 q_on2 q_on3 q_on4 q_on5 q_on6 q_on7 q_t0 q_t1 q_t2 q_t3 q_t4 q_t5 q_t6 q_t7 q_hold VDDD VSS dwa_gates
Xbuf q_on0 q_on1 q_on2 q_on3 q_on4 q_on5 q_on6 q_on7 q_t0 q_t1 q_t2 q_t3 q_t4 q_t5 q_t6 q_t7 q_hold
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 TEST0 TEST1 TEST2 TEST3 TEST4 TEST5 TEST6 TEST7 HOLD VDDD VSS logic_buffers
.ends
