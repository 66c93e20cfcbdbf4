* logic_buffers: kit buffers between the DWA logic and the latch drivers, and on HOLD

.subckt logic_buffers A_ON0 A_ON1 A_ON2 A_ON3 A_ON4 A_ON5 A_ON6 A_ON7 A_T0 A_T1 A_T2 A_T3 A_T4 A_T5 A_T6 A_T7 A_HOLD
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 TEST0 TEST1 TEST2 TEST3 TEST4 TEST5 TEST6 TEST7 HOLD VDDD VSS
Xb0 ON0 A_on0 VDDD VSS sg13g2_buf_1
Xb1 ON1 A_on1 VDDD VSS sg13g2_buf_1
Xb2 ON2 A_on2 VDDD VSS sg13g2_buf_1
Xb3 ON3 A_on3 VDDD VSS sg13g2_buf_1
Xb4 ON4 A_on4 VDDD VSS sg13g2_buf_1
Xb5 ON5 A_on5 VDDD VSS sg13g2_buf_1
Xb6 ON6 A_on6 VDDD VSS sg13g2_buf_1
Xb7 ON7 A_on7 VDDD VSS sg13g2_buf_1
Xt0 TEST0 A_t0 VDDD VSS sg13g2_buf_1
Xt1 TEST1 A_t1 VDDD VSS sg13g2_buf_1
Xt2 TEST2 A_t2 VDDD VSS sg13g2_buf_1
Xt3 TEST3 A_t3 VDDD VSS sg13g2_buf_1
Xt4 TEST4 A_t4 VDDD VSS sg13g2_buf_1
Xt5 TEST5 A_t5 VDDD VSS sg13g2_buf_1
Xt6 TEST6 A_t6 VDDD VSS sg13g2_buf_1
Xt7 TEST7 A_t7 VDDD VSS sg13g2_buf_1
Xhold HOLD A_HOLD VDDD VSS sg13g2_buf_1
.ends
