ota_loop: loop gain of both biquad OTAs in both clock phases
.param vdd=1.2 vddd=1.2

.include netlist/biquad.spice

* BIQUAD WITH BOTH OTA OUTPUTS BROUGHT OUT
* X is the OTA output pin and Y the network side of the same node. The clock phases are held
* as DC levels for the chosen phase. Every copy has its own supplies and bias, so that the
* voltage and the current injection runs cannot couple through a shared node.
.subckt loop_copy X1 Y1 X2 Y2 phase=1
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
XNETWORK DAC VCM SUM1 Y1 SUM2 Y2 PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB VDDD 0 sc_network
XOTA1 VCM SUM1 X1 VBN VBNC VBPO VBPCO VDDA 0 ota
XOTA2 VCM SUM2 X2 VBN VBNC VBPO VBPCO VDDA 0 ota
XFILTER Y2 VSET 0 vset_filter
XWIRE Y1 Y2 0 biquad_wire
CGATE VSET 0 2p

* The summing nodes see only capacitors in either phase. The inductors close the loops at
* DC so that each OTA finds its operating point, and are open circuits above a few hertz.
LDC1 Y1 SUM1 1e9
LDC2 Y2 SUM2 1e9
.ends

* LOOPS
* A copies take the voltage injection, B copies the current injection (Middlebrook).
XA1_ph1 XA1_ph1 YA1_ph1 NA1_ph1 NA1_ph1 loop_copy phase=1
VIA1_ph1 YA1_ph1 XA1_ph1 dc 0 ac 1
XB1_ph1 XB1_ph1 YB1_ph1 NB1_ph1 NB1_ph1 loop_copy phase=1
VIB1_ph1 YB1_ph1 XB1_ph1 dc 0
IIB1_ph1 0 XB1_ph1 dc 0 ac 1

XA1_ph2 XA1_ph2 YA1_ph2 NA1_ph2 NA1_ph2 loop_copy phase=2
VIA1_ph2 YA1_ph2 XA1_ph2 dc 0 ac 1
XB1_ph2 XB1_ph2 YB1_ph2 NB1_ph2 NB1_ph2 loop_copy phase=2
VIB1_ph2 YB1_ph2 XB1_ph2 dc 0
IIB1_ph2 0 XB1_ph2 dc 0 ac 1

XA2_ph1 NA2_ph1 NA2_ph1 XA2_ph1 YA2_ph1 loop_copy phase=1
VIA2_ph1 YA2_ph1 XA2_ph1 dc 0 ac 1
XB2_ph1 NB2_ph1 NB2_ph1 XB2_ph1 YB2_ph1 loop_copy phase=1
VIB2_ph1 YB2_ph1 XB2_ph1 dc 0
IIB2_ph1 0 XB2_ph1 dc 0 ac 1

XA2_ph2 NA2_ph2 NA2_ph2 XA2_ph2 YA2_ph2 loop_copy phase=2
VIA2_ph2 YA2_ph2 XA2_ph2 dc 0 ac 1
XB2_ph2 NB2_ph2 NB2_ph2 XB2_ph2 YB2_ph2 loop_copy phase=2
VIB2_ph2 YB2_ph2 XB2_ph2 dc 0
IIB2_ph2 0 XB2_ph2 dc 0 ac 1

.control
set num_threads=1
op
echo "out_ota1_ph1_v = $&v(xa1_ph1)"
echo "out_ota2_ph1_v = $&v(xa2_ph1)"
echo "out_ota1_ph2_v = $&v(xa1_ph2)"
echo "out_ota2_ph2_v = $&v(xa2_ph2)"

ac dec 50 100 1g
set failed = 0
let worst = 1000

foreach loop 1_ph1 1_ph2 2_ph1 2_ph2
  let tv = -v(xa$loop)/v(ya$loop)
  let iy = -i(vib$loop)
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
    echo "pm_ota$loop = $&pm"
    echo "ugf_mhz_ota$loop = $&ugf_mhz"
    echo "loop_gain_db_ota$loop = $&gain_db"
    if pm < worst
      let worst = pm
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
