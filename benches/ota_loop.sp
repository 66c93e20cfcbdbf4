ota_loop: loop gain of both biquad OTAs and of their gain-boost loops in both clock phases
.param vdd=1.2 vddd=1.2

.include netlist/biquad.spice

* BIQUAD WITH EVERY LOOP CUT OPEN
* Each OTA is built from its three leaves as in netlist/ota.spice, with the wires from the boost
* outputs to the cascode gates brought out. Every loop has a cut between its driver (X side)
* and its load (Y side), closed by a zero-volt source. Only the cut chosen by brk carries the
* AC injection: a series voltage when inject=1, a current into X when inject=2 (Middlebrook).
* The clock phases are held as DC levels for the chosen phase. Every copy has its own supplies
* and bias, so that the injection runs cannot couple through a shared node.
.subckt loop_copy phase=1 brk=0 inject=0
VSUPA VDDA0 0 {vdd}
RSUPA VDDA0 VDDA 1
VSUPD VDDD0 0 {vddd}
RSUPD VDDD0 VDDD 1
VVCM VCM0 0 0.6
RVCM VCM0 VCM 10
IREF IREF 0 10u
IDAC 0 DAC 40u
XRDAC DAC 0 rdac

VPH1 PH1 0 {phase == 1 ? vddd : 0}
VPH1B PH1B 0 {phase == 1 ? 0 : vddd}
VPH1E PH1E 0 {phase == 1 ? vddd : 0}
VPH1EB PH1EB 0 {phase == 1 ? 0 : vddd}
VPH2 PH2 0 {phase == 2 ? vddd : 0}
VPH2B PH2B 0 {phase == 2 ? 0 : vddd}
VPH2E PH2E 0 {phase == 2 ? vddd : 0}
VPH2EB PH2EB 0 {phase == 2 ? 0 : vddd}

XBIAS IREF VBP VBPC VBN VBNC VBPO VBPCO VDDA 0 bias_mirror
XNETWORK DAC VCM SUM1 OUT1 Y_ota1 SUM2 Y_ota2 OUT2S PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB VDDD 0 sc_network
XFILTER OUT2S VSET 0 VDDD 0 vset_filter
* The RC floats in ph2, so 1 GH gives it OUT2's DC level and no AC load.
LFILTER VSET Y_ota2 1e9
XWIRE Y_ota1 OUT1 Y_ota2 0 biquad_wire
CGATE VSET 0 2p

* OTA1
XCORE1 VCM SUM1 X_ota1 Y_boostn_ota1 Y_boostp_ota1 NL1 NR1 FOLDL1 FOLDR1 VBN VBNC VBPO VBPCO VDDA 0 ota_core
XBOOSTN1 NL1 NR1 X_boostn_ota1 VBPO VDDA 0 ota_boost_n
XBOOSTP1 FOLDL1 FOLDR1 X_boostp_ota1 VBN VBPO VBPCO VDDA 0 ota_boost_p

* OTA2
* Its sizes are the ota2_* parameters of netlist/ota.spice.
XCORE2 VCM SUM2 X_ota2 Y_boostn_ota2 Y_boostp_ota2 NL2 NR2 FOLDL2 FOLDR2 VBN VBNC VBPO VBPCO VDDA 0 ota_core
+ in_w={ota2_in_w} in_l={ota2_in_l} in_ng={ota2_in_ng} tail_w={ota2_tail_w} tail_ng={ota2_tail_ng}
+ fold_w={ota2_fold_w} fold_l={ota2_fold_l} fold_ng={ota2_fold_ng}
+ mirror_w={ota2_mirror_w} mirror_l={ota2_mirror_l} mirror_ng={ota2_mirror_ng}
XBOOSTN2 NL2 NR2 X_boostn_ota2 VBPO VDDA 0 ota_boost_n
XBOOSTP2 FOLDL2 FOLDR2 X_boostp_ota2 VBN VBPO VBPCO VDDA 0 ota_boost_p
+ pair_w={ota2_pair_w} pair_l={ota2_pair_l} pair_ng={ota2_pair_ng}
+ source_w={ota2_source_w} source_l={ota2_source_l} source_ng={ota2_source_ng}
+ sink_w={ota2_sink_w} sink_l={ota2_sink_l} sink_ng={ota2_sink_ng}

* CUTS
VCUT_ota1 Y_ota1 X_ota1 dc 0 ac {brk == 1 && inject == 1 ? 1 : 0}
ICUT_ota1 0 X_ota1 dc 0 ac {brk == 1 && inject == 2 ? 1 : 0}
VCUT_ota2 Y_ota2 X_ota2 dc 0 ac {brk == 2 && inject == 1 ? 1 : 0}
ICUT_ota2 0 X_ota2 dc 0 ac {brk == 2 && inject == 2 ? 1 : 0}
VCUT_boostn_ota1 Y_boostn_ota1 X_boostn_ota1 dc 0 ac {brk == 3 && inject == 1 ? 1 : 0}
ICUT_boostn_ota1 0 X_boostn_ota1 dc 0 ac {brk == 3 && inject == 2 ? 1 : 0}
VCUT_boostp_ota1 Y_boostp_ota1 X_boostp_ota1 dc 0 ac {brk == 4 && inject == 1 ? 1 : 0}
ICUT_boostp_ota1 0 X_boostp_ota1 dc 0 ac {brk == 4 && inject == 2 ? 1 : 0}
VCUT_boostn_ota2 Y_boostn_ota2 X_boostn_ota2 dc 0 ac {brk == 5 && inject == 1 ? 1 : 0}
ICUT_boostn_ota2 0 X_boostn_ota2 dc 0 ac {brk == 5 && inject == 2 ? 1 : 0}
VCUT_boostp_ota2 Y_boostp_ota2 X_boostp_ota2 dc 0 ac {brk == 6 && inject == 1 ? 1 : 0}
ICUT_boostp_ota2 0 X_boostp_ota2 dc 0 ac {brk == 6 && inject == 2 ? 1 : 0}

* The summing nodes see only capacitors in either phase, and OUT1 floats in ph1. The inductors
* close the main loops at DC so that each OTA finds its operating point, and are open circuits
* above a few hertz.
LDC1 Y_ota1 SUM1 1e9
LDC1OUT Y_ota1 OUT1 1e9
LDC2 Y_ota2 SUM2 1e9

* At sf_cold every fallback of the operating point failed and the transient operating point left
* OTA2 at its rail in every copy, so OTA2 and the RC start from VCM.
.nodeset v(X_ota2)=0.6 v(Y_ota2)=0.6 v(VSET)=0.6 v(OUT2S)=0.6
.ends

* LOOPS
* A copies take the voltage injection, B copies the current injection.
XA_ota1_ph1 loop_copy phase=1 brk=1 inject=1
XB_ota1_ph1 loop_copy phase=1 brk=1 inject=2
XA_ota1_ph2 loop_copy phase=2 brk=1 inject=1
XB_ota1_ph2 loop_copy phase=2 brk=1 inject=2
XA_ota2_ph1 loop_copy phase=1 brk=2 inject=1
XB_ota2_ph1 loop_copy phase=1 brk=2 inject=2
XA_ota2_ph2 loop_copy phase=2 brk=2 inject=1
XB_ota2_ph2 loop_copy phase=2 brk=2 inject=2

XA_boostn_ota1_ph1 loop_copy phase=1 brk=3 inject=1
XB_boostn_ota1_ph1 loop_copy phase=1 brk=3 inject=2
XA_boostn_ota1_ph2 loop_copy phase=2 brk=3 inject=1
XB_boostn_ota1_ph2 loop_copy phase=2 brk=3 inject=2
XA_boostp_ota1_ph1 loop_copy phase=1 brk=4 inject=1
XB_boostp_ota1_ph1 loop_copy phase=1 brk=4 inject=2
XA_boostp_ota1_ph2 loop_copy phase=2 brk=4 inject=1
XB_boostp_ota1_ph2 loop_copy phase=2 brk=4 inject=2

XA_boostn_ota2_ph1 loop_copy phase=1 brk=5 inject=1
XB_boostn_ota2_ph1 loop_copy phase=1 brk=5 inject=2
XA_boostn_ota2_ph2 loop_copy phase=2 brk=5 inject=1
XB_boostn_ota2_ph2 loop_copy phase=2 brk=5 inject=2
XA_boostp_ota2_ph1 loop_copy phase=1 brk=6 inject=1
XB_boostp_ota2_ph1 loop_copy phase=1 brk=6 inject=2
XA_boostp_ota2_ph2 loop_copy phase=2 brk=6 inject=1
XB_boostp_ota2_ph2 loop_copy phase=2 brk=6 inject=2

* SOLVER
* With OTA1's output switched between SUM1 and OUT1 the first Newton run of the 24 copies ends
* in a singular matrix and every fallback fails, though each copy alone solves at once. Going
* straight to gmin stepping solves the whole deck.
.option noopiter

.control
set num_threads=1
op
echo "out_ota1_ph1_v = $&v(xa_ota1_ph1.x_ota1)"
echo "out_ota2_ph1_v = $&v(xa_ota2_ph1.x_ota2)"
echo "out_ota1_ph2_v = $&v(xa_ota1_ph2.x_ota1)"
echo "out_ota2_ph2_v = $&v(xa_ota2_ph2.x_ota2)"

ac dec 50 100 1g
set failed = 0
let worst = 1000

foreach cut ota1 ota2 boostn_ota1 boostp_ota1 boostn_ota2 boostp_ota2
  foreach ph ph1 ph2
    set loop = {$cut}_{$ph}
    let tv = -v(xa_{$loop}.x_{$cut})/v(xa_{$loop}.y_{$cut})
    let iy = -i(v.xb_{$loop}.vcut_{$cut})
    let ti = (1 - iy)/iy
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)

    * The phase is anchored at the lowest frequency, where the loop gain is real and positive.
    let ugf = -1
    let phu = -1000
    if tdb[0] > 0
      meas ac ugf when tdb=0 cross=last
      meas ac phu find tph at=ugf
    end
    let measured = 1
    if ugf < 0
      echo "ERROR: loop $loop has no unity-gain crossing"
      let measured = 0
    end
    if phu < -999
      echo "ERROR: loop $loop has no phase at its unity-gain frequency"
      let measured = 0
    end
    if measured = 0
      set failed = 1
    else
      let pm = 180 + phu - 360*floor((tph[0] + 180)/360)
      let ugf_mhz = ugf/1e6
      let gain_db = tdb[0]
      echo "pm_$loop = $&pm"
      echo "ugf_mhz_$loop = $&ugf_mhz"
      echo "loop_gain_db_$loop = $&gain_db"
      if pm < worst
        let worst = pm
      end
    end
  end
end

if $failed = 0
  echo "phase_margin_deg = $&worst"
else
  echo "ERROR: phase_margin_deg not measured"
end
.endc
.end
