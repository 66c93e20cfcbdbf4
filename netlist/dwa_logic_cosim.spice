* dwa_logic: the DWA RTL in Icarus through d_cosim, driving the array through kit buffers
* netlist/logic_buffers.spice must be included too, and one build of the RTL as the model dwa_rtl:
* netlist/dwa_rtl_product.spice or netlist/dwa_rtl_no_interval.spice.

.subckt dwa_logic CLKL RST_N CODE0 CODE1 CODE2 CODE3 TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 TEST0 TEST1 TEST2 TEST3 TEST4 TEST5 TEST6 TEST7 HOLD VDDD VSS

* INPUT BRIDGES
* One threshold, with no band between: an input inside a band reads X, and Verilog takes 0 to X and X to 1 as two rising edges.
Asample [CLKL RST_N CODE0 CODE1 CODE2 CODE3 TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2]
+ [d_clk d_rst d_c0 d_c1 d_c2 d_c3 d_ten d_ts0 d_ts1 d_ts2] logic_in
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}

* RTL
* d_cosim gives the first node of a list the top bit of the vector, so both lists run from the top bit down.
Artl [d_ts2 d_ts1 d_ts0 d_ten d_c3 d_c2 d_c1 d_c0 d_rst d_clk]
+ [d_hold d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0] dwa_rtl

* OUTPUT BRIDGES
* The bridges give the buffers 0.2 ns edges; the kit buffers then make the real ones.
Adrive [d_on0 d_on1 d_on2 d_on3 d_on4 d_on5 d_on6 d_on7 d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_hold]
+ [a_on0 a_on1 a_on2 a_on3 a_on4 a_on5 a_on6 a_on7 a_t0 a_t1 a_t2 a_t3 a_t4 a_t5 a_t6 a_t7 a_hold] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n

* BUFFERS
Xbuf a_on0 a_on1 a_on2 a_on3 a_on4 a_on5 a_on6 a_on7 a_t0 a_t1 a_t2 a_t3 a_t4 a_t5 a_t6 a_t7 a_hold
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 TEST0 TEST1 TEST2 TEST3 TEST4 TEST5 TEST6 TEST7 HOLD VDDD VSS logic_buffers
.ends
