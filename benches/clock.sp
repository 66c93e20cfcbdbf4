clock: non-overlap of the clock generator's phases with the chain's loads
.param vdd=1.2 vddd=1.2

* SUPPLY
Vddd vddd_src 0 {vddd}
Rddd vddd_src VDDD 1

* CLOCK
Vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)
Rclk clk_src CLK 50

* DEVICE UNDER TEST
Xclock CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CLKL VDDD 0 clock_gen

* SWITCHED-CAPACITOR NETWORK
* The OTAs are left out. Their outputs and summing nodes are held near their operating points
* through resistors, so that each switch channel, and so its gate load, is as in the chain.
Vvcm vcm_src 0 0.6
Rvcm vcm_src VCM 50
Idac 0 DAC 40u
Xrdac DAC 0 rdac
Vout1 out1_src 0 0.6
Rout1 out1_src OUT1 1k
Roa1 out1_src OA1 1k
Vout2 out2_src 0 0.5
Rout2 out2_src OUT2 1k
Rsum1 VCM SUM1 10k
Rsum2 VCM SUM2 10k
Xnetwork DAC VCM SUM1 OUT1 OA1 SUM2 OUT2 OUT2S PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB VDDD 0 sc_network

* LATCH DRIVERS
* Half of the units are on. The outputs drive nothing, because only the PH1 pins load the clock.
* The drivers of each half see the same nets, so each half is one instance with m=4, at a
* quarter of the evaluations. Eight drivers held off drew 14.22 fC/V from PH1 over a rise at tt
* and one instance of m=8 14.25 (design notes, CI time).
Xdrv_off 0 PH1 GO_OFF GD_OFF VDDD 0 latch_driver m=4
Xdrv_on VDDD PH1 GO_ON GD_ON VDDD 0 latch_driver m=4

* LOGIC CLOCK LOAD
* CLKL clocks the 25 registers of the product DWA logic directly (19 for the pointer and outputs,
* 6 for the start-up count), its heaviest load in any build of the logic. A register's clock pin
* is the input of a 0.74/1.12 um inverter, so 25 kit inverters of that size stand in for the
* registers and keep the run short, as one instance with m=25.
Xclkpin CLKPIN CLKL VDDD 0 sg13g2_inv_1 m=25

.control
set num_threads=1
save v(vddd_src) v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb)
tran 0.1n 1.2u 0 0.5n
let half = 0.5*v(vddd_src)[0]

* EDGES
* The second cycle is measured: CLK rises at 0.75 us and falls at 1.0 us. Each time starts at -1
* so that a measure that finds no edge cannot leave an old value behind.
set edges = ( clk_rise ph1_fall ph1b_rise ph1e_fall ph1eb_rise ph2_rise ph2b_fall ph2e_rise ph2eb_fall )
set edges = ( $edges ph2_fall ph2b_rise ph2e_fall ph2eb_rise ph1_rise ph1b_fall ph1e_rise ph1eb_fall )
foreach edge $edges
  let t_$edge = -1
end
meas tran t_clk_rise when v(clk)=$&half rise=1 td=0.7u
meas tran t_ph1_fall when v(ph1)=$&half fall=1 td=0.7u
meas tran t_ph1b_rise when v(ph1b)=$&half rise=1 td=0.7u
meas tran t_ph1e_fall when v(ph1e)=$&half fall=1 td=0.7u
meas tran t_ph1eb_rise when v(ph1eb)=$&half rise=1 td=0.7u
meas tran t_ph2_rise when v(ph2)=$&half rise=1 td=0.7u
meas tran t_ph2b_fall when v(ph2b)=$&half fall=1 td=0.7u
meas tran t_ph2e_rise when v(ph2e)=$&half rise=1 td=0.7u
meas tran t_ph2eb_fall when v(ph2eb)=$&half fall=1 td=0.7u
meas tran t_ph2_fall when v(ph2)=$&half fall=1 td=0.9u
meas tran t_ph2b_rise when v(ph2b)=$&half rise=1 td=0.9u
meas tran t_ph2e_fall when v(ph2e)=$&half fall=1 td=0.9u
meas tran t_ph2eb_rise when v(ph2eb)=$&half rise=1 td=0.9u
meas tran t_ph1_rise when v(ph1)=$&half rise=1 td=0.9u
meas tran t_ph1b_fall when v(ph1b)=$&half fall=1 td=0.9u
meas tran t_ph1e_rise when v(ph1e)=$&half rise=1 td=0.9u
meas tran t_ph1eb_fall when v(ph1eb)=$&half fall=1 td=0.9u

set failed = 0
foreach edge $edges
  if t_$edge < 0.7e-6
    echo "ERROR: no $edge edge in the second cycle"
    set failed = 1
  end
end

* GAPS
* A phase is off once all four of its gates (late and early, true and complement) have passed
* VDDD/2, and the next is on as soon as any of its own has. The gap between these is what a
* branch with switches of both kinds on both plates sees.
if $failed = 0
  let clk_rise_to_ph2_rise_ns = 1e9*(t_ph2_rise - t_clk_rise)
  let ph1_fall_to_ph2_rise_ns = 1e9*(t_ph2_rise - t_ph1_fall)
  let ph2_fall_to_ph1_rise_ns = 1e9*(t_ph1_rise - t_ph2_fall)
  let ph1e_fall_to_ph1_fall_ns = 1e9*(t_ph1_fall - t_ph1e_fall)
  let ph2e_fall_to_ph2_fall_ns = 1e9*(t_ph2_fall - t_ph2e_fall)

  let ph1_off = t_ph1_fall
  foreach edge ph1b_rise ph1e_fall ph1eb_rise
    if t_$edge > ph1_off
      let ph1_off = t_$edge
    end
  end
  let ph2_on = t_ph2_rise
  foreach edge ph2b_fall ph2e_rise ph2eb_fall
    if t_$edge < ph2_on
      let ph2_on = t_$edge
    end
  end
  let ph2_off = t_ph2_fall
  foreach edge ph2b_rise ph2e_fall ph2eb_rise
    if t_$edge > ph2_off
      let ph2_off = t_$edge
    end
  end
  let ph1_on = t_ph1_rise
  foreach edge ph1b_fall ph1e_rise ph1eb_fall
    if t_$edge < ph1_on
      let ph1_on = t_$edge
    end
  end
  let phase1_off_to_phase2_on_ns = 1e9*(ph2_on - ph1_off)
  let phase2_off_to_phase1_on_ns = 1e9*(ph1_on - ph2_off)

  let nonoverlap_min_ns = ph1_fall_to_ph2_rise_ns
  foreach gap ph2_fall_to_ph1_rise_ns ph1e_fall_to_ph1_fall_ns ph2e_fall_to_ph2_fall_ns phase1_off_to_phase2_on_ns phase2_off_to_phase1_on_ns
    if $gap < nonoverlap_min_ns
      let nonoverlap_min_ns = $gap
    end
  end

  print clk_rise_to_ph2_rise_ns ph1_fall_to_ph2_rise_ns ph2_fall_to_ph1_rise_ns
  print ph1e_fall_to_ph1_fall_ns ph2e_fall_to_ph2_fall_ns
  print phase1_off_to_phase2_on_ns phase2_off_to_phase1_on_ns
  print nonoverlap_min_ns
else
  echo "ERROR: nonoverlap_min_ns not measured"
end
.endc
.end
