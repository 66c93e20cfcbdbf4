import math
from pathlib import Path

from model import spice
from model.dwa import UNITS

ROOT = Path(__file__).resolve().parent.parent
BIQUAD = ROOT / "netlist" / "biquad.spice"
COLD_OP = ROOT / "benches" / "cold_op.spice"   # the node shunt of the decks whose ops start cold

# BENCH CONDITIONS
VCM = 0.6
IREF = 10e-6
CLOCK_HZ = 2e6
DAC_NODE_F = 100e-15          # stands in for the array on the DAC node, as in the set-point bench
LOAD_F = 2e-12                # gate load on VSET
STEP_A = 80e-6                # level 8 from the bench current source
STEP_S = 2.5e-6
STOP_S = 20e-6
PROBE_V = 1e-3                # across a resistor or switch for its resistance

PHASES = ("PH1", "PH1B", "PH1E", "PH1EB", "PH2", "PH2B", "PH2E", "PH2EB")
NETWORK_PORTS = ("DAC", "VCM", "SUM1", "OUT1", "OA1", "SUM2", "OUT2", "OUT2S", *PHASES, "VDDD", "VSS")
NETWORK = "Xnetwork " + " ".join(NETWORK_PORTS[:-1]) + " 0 sc_network"


def head(title, header, netlist, biquad=False):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if biquad:
        # biquad.spice includes ota.spice by a path that ngspice takes from biquad.spice's own folder
        lines.append(f".include {BIQUAD}")
    return "\n".join(lines) + "\n"


def supplies():
    return """
* SUPPLIES AND BIAS
Vdda vdda_src 0 {vdd}
Rvdda vdda_src VDDA 1
Vddd vddd_src 0 {vddd}
Rvddd vddd_src VDDD 1
Iref IREF 0 %g
Vvcm vcm_src 0 %g
Rvcm vcm_src VCM 50
Xbias IREF VBP VBPC VBN VBNC VBPO VBPCO VDDA 0 bias_mirror
""" % (IREF, VCM)


def held_phase(phase):
    """Phase nets held at the DC levels of one clock phase."""
    lines = []
    for name in PHASES:
        active = name.startswith(f"PH{phase}")
        high = active != name.endswith("B")
        lines.append(f"V{name} {name} 0 {{{'vddd' if high else 0}}}")
    return "\n".join(lines) + "\n"


def ph1_load(ground):
    """The latch drivers of every unit on PH1, their ON inputs low, as one instance.

    The drivers see the same nets, so one instance with m equal to the number of units draws the
    same charge from PH1 as that many copies (eight: 14.25 against 14.22 fC/V over a rise at tt,
    10.715 over a fall), at an eighth of the device evaluations.
    """
    return (f"* PH1 LOAD\n"
            f"Xdrv {ground} PH1 go gd VDDD {ground} latch_driver m={UNITS}\n")


# CAPACITORS

def capacitors(header, netlist, network_caps, filter_caps, frequency=1e6):
    """Each cap_cmim alone, driven by 1 V of AC: C = |Im(I)| / (2 pi f)."""
    deck = head("model: every cap_cmim of sc_network and vset_filter alone", header, netlist)
    prints = []
    for prefix, caps in (("c", network_caps), ("cf", filter_caps)):
        for instance, _nodes, _model, parameters in caps:
            name = f"{prefix}_{instance.lower()}"
            deck += f"V{name} p_{name} 0 dc 0 ac 1\nX{name} p_{name} 0 cap_cmim {parameters}\n"
            prints.append(name)
    deck += "\n.control\nac lin 1 %g %g\n" % (frequency, frequency)
    for name in prints:
        deck += f"let {name} = abs(imag(i(v{name})))/(2*pi*{frequency:g})\nprint {name}\n"
    return deck + ".endc\n.end\n", prints


# UNIT CURRENTS

def units(header, netlist):
    """Operating points of the extracted array into rdac: each unit alone, then all on."""
    deck = head("model: unit currents of the extracted array, each alone and all on", header, netlist)
    deck += supplies()
    deck += "\n* CONTROLS\n* PH1 is held high, as while CLK is low, so every latch is transparent.\n"
    deck += "Vph1 ph1_src 0 {vddd}\nRph1 ph1_src ph1 100\n"
    for unit in range(UNITS):
        deck += f"Von{unit} on{unit}_src 0 0\nRon{unit} on{unit}_src on{unit} 100\nRtest{unit} test{unit} 0 100\n"
    ons = " ".join(f"on{unit}" for unit in range(UNITS))
    tests = " ".join(f"test{unit}" for unit in range(UNITS))
    deck += f"""
* ARRAY AND LOAD
Xarray VBP VBPC {ons} {tests}
+ ph1 dac_array atest VDDA VDDD 0 unit_array
VIDAC dac_array dac 0
Xload dac 0 rdac
Vatest atest_src 0 0.2
Ratest atest_src atest 1

* SOLVER
.include {COLD_OP}

.control
op
set logic_high = $&v(vddd_src)
foreach unit {' '.join(str(unit) for unit in range(UNITS))}
  alter von$unit dc = $logic_high
  op
  let i_unit$unit = i(VIDAC)
  let v_unit$unit = v(dac)
  print i_unit$unit v_unit$unit
  alter von$unit dc = 0
end
foreach unit {' '.join(str(unit) for unit in range(UNITS))}
  alter von$unit dc = $logic_high
end
op
let i_all = i(VIDAC)
let v_all = v(dac)
print i_all
print v_all
.endc
.end
"""
    names = [f"i_unit{unit}" for unit in range(UNITS)] + [f"v_unit{unit}" for unit in range(UNITS)] + ["i_all", "v_all"]
    return deck, names


# RESISTORS AND SWITCHES

def switch_groups(network_devices):
    """Switches of sc_network grouped by the nets that they join and the phase that closes them.

    A transmission gate is one group. A switch from a capacitor plate to a port is keyed (plate,
    port); one between two ports (OTA1's output to SUM1 or to OUT1) is keyed from the later port
    in NETWORK_PORTS, so (OA1, SUM1).
    """
    groups = {}
    for instance, nodes, model, parameters in network_devices:
        if len(nodes) != 4 or nodes[1] not in PHASES:
            continue
        drain, gate, source, _bulk = nodes
        if drain == source:
            continue              # a dummy that takes back a gate's charge joins nothing
        ports = [node for node in (drain, source) if node in NETWORK_PORTS]
        if not ports:
            raise spice.SpiceError(f"switch {instance} joins no port of sc_network")
        if len(ports) == 2:
            inner, outer = sorted(ports, key=NETWORK_PORTS.index, reverse=True)
        else:
            inner, outer = (drain, source) if source in NETWORK_PORTS else (source, drain)
        groups.setdefault((inner, outer, gate.removesuffix("B")), []).append((instance, nodes, model, parameters))
    if not groups:
        raise spice.SpiceError("sc_network holds no switch driven by a clock phase")
    return groups


def switch_name(inner, outer, phase):
    return f"ron_{inner.lower()}_{outer.lower()}_{phase.lower()}"


def resistors(header, netlist, groups, node_levels, rdac_current, out2_level):
    """rdac at the level-8 current, vset_filter's resistor, and each switch group on, by operating point."""
    deck = head("model: rdac, the vset_filter resistor and the sc_network switches", header, netlist)
    deck += "Vddd VDDD 0 {vddd}\n"
    deck += f"\n* RDAC\nIrdac 0 rdac_top {rdac_current:.9g}\nXrdac rdac_top 0 rdac\n"
    deck += f"\n* VSET FILTER\nVfin fin 0 {out2_level:.9g}\nVfout fout 0 {out2_level - PROBE_V:.9g}\nXfilter fin fout 0 VDDD 0 vset_filter\n"
    deck += "\n* SWITCHES\n* Each group alone, its gates on and PROBE_V across it at its port's working level.\n"
    names = ["rdac_ohm", "filter_ohm"]
    for (inner, outer, phase), devices in groups.items():
        name = switch_name(inner, outer, phase)
        level = node_levels[outer]
        deck += f"Vb_{name} b_{name} 0 {level:.9g}\nVa_{name} a_{name} 0 {level + PROBE_V:.9g}\n"
        for instance, (drain, _gate, source, bulk), model, parameters in devices:
            gate = "VDDD" if "nmos" in model else "0"
            nets = {inner: f"a_{name}", outer: f"b_{name}"}
            body = "0" if bulk == "VSS" else "VDDD"
            deck += f"{instance}_{name} {nets[drain]} {gate} {nets[source]} {body} {model} {parameters}\n"
        names.append(name)
    deck += "\n.control\nop\n"
    deck += "let rdac_ohm = v(rdac_top)/%.9g\nprint rdac_ohm\n" % rdac_current
    deck += "let filter_ohm = %g/abs(i(vfout))\nprint filter_ohm\n" % PROBE_V
    for name in names[2:]:
        deck += f"let {name} = {PROBE_V:g}/abs(i(va_{name}))\nprint {name}\n"
    return deck + ".endc\n.end\n", names


# OTAS

def otas(header, netlist, rdac_current, out2_level):
    """Both OTAs open at AC in PH2 with their real loads, the summing nodes held at VCM.

    Each OTA's inverting input sees the AC source through 1 F and its own output through 1 GH, so the
    loop is closed at DC only. A level shift in the DC path sets OTA2's output to its level-8 value.
    OTA1 drives OA1, which PH2 joins to OUT1. Its gain is read on OUT1, the node that CI1 feeds
    back from, so the unity-gain frequency includes the output switch.
    """
    deck = head("model: DC gain and unity-gain frequency of both OTAs with their loads in PH2", header, netlist, biquad=True)
    deck += supplies()
    deck += f"""
* SOLVER
* A direct Newton try from cold met a singular matrix at ff_hot before gmin stepping solved
* the op, so the op starts with gmin stepping.
.option noopiter

* NETWORK IN PH2
{held_phase(2)}Idac 0 DAC {rdac_current:.9g}
Xrdac DAC 0 rdac
Vsum1 SUM1 VCM 0
Vsum2 SUM2 VCM 0
{NETWORK}
Xfilter OUT2S VSET 0 VDDD 0 vset_filter
Xwire OA1 OUT1 OUT2 0 biquad_wire
Cgate VSET 0 {LOAD_F:g}

* The RC floats in PH2, so 1 GH gives it OUT2's DC level and no AC load.
Lfilter VSET OUT2 1e9

* OTAS
Xota1 VCM INN1 OA1 VBN VBNC VBPO VBPCO VDDA 0 ota
Xota2 VCM INN2 OUT2 VBN VBNC VBPO VBPCO VDDA 0 ota2
Vshift1 OUT1 fb1 0
Lfb1 fb1 INN1 1e9
Cac1 INN1 ac1 1
Vac1 ac1 0 dc 0 ac 1
Vshift2 OUT2 fb2 {out2_level - VCM:.9g}
Lfb2 fb2 INN2 1e9
Cac2 INN2 ac2 1
Vac2 ac2 0 dc 0 ac 1

.control
op
let ota1_out_v = v(out1)
let ota2_out_v = v(out2)
print ota1_out_v
print ota2_out_v
ac dec 20 10 1g
let gain1 = db(v(out1)/v(inn1))
let gain2 = db(v(out2)/v(inn2))
meas ac ota1_ugf_hz when gain1=0 cross=last
meas ac ota2_ugf_hz when gain2=0 cross=last
let ota1_gain = mag(v(out1)[0]/v(inn1)[0])
let ota2_gain = mag(v(out2)[0]/v(inn2)[0])
print ota1_gain
print ota2_gain
print ota1_ugf_hz
print ota2_ugf_hz
.endc
.end
"""
    return deck, ["ota1_gain", "ota2_gain", "ota1_ugf_hz", "ota2_ugf_hz", "ota1_out_v", "ota2_out_v"]


def ph1_window(header, netlist, rdac_current, out2_level, ph1_s, drop_v=0.1):
    """OTA2 holding OUT2 through CI2 while PH1 joins the RC for one PH1 window: the RC's charge.

    In PH1 the RC draws its current from OTA2, whose output then sits below the state that CI2
    holds by about that current over gm and the feedback factor, which OTA2's own input capacitance
    on SUM2 makes small. The RC's time constant over the window therefore counts OTA2's output
    resistance as well as its resistor and switch. That resistance rises with frequency, so it is
    read over the window itself rather than at one AC frequency: VSET starts drop_v under OUT2, PH1
    rises at 10 ns and stays high for ph1_s, and the deck prints OUT2 and VSET as PH1 rises and VSET
    as the window ends, with SUM2 at both times. PH1E is high from the start, so that OTA1 and the
    summing nodes rest.
    """
    deck = head("model: the RC joined to OUT2 for one PH1 window, OTA2 holding OUT2", header, netlist, biquad=True)
    deck += supplies()
    phases = held_phase(1).replace("VPH1 PH1 0 {vddd}", "VPH1 PH1 0 pwl(0 0 10n 0 10.1n {vddd})")
    phases = phases.replace("VPH1B PH1B 0 {0}", "VPH1B PH1B 0 pwl(0 {vddd} 10n {vddd} 10.1n 0)")
    deck += f"""
* NETWORK IN PH1, THE RC JOINED AT 10 NS
{phases}Idac 0 DAC {rdac_current:.9g}
Xrdac DAC 0 rdac
{NETWORK}
Xfilter OUT2S VSET 0 VDDD 0 vset_filter
Xwire OA1 OUT1 OUT2 0 biquad_wire
Cgate VSET 0 {LOAD_F:g}
Lout1 OUT1 VCM 1e9

* OTAS: OTA1 in unity gain, OTA2 holding OUT2 through CI2 with SUM2 floating
Xota1 VCM SUM1 OA1 VBN VBNC VBPO VBPCO VDDA 0 ota
Xota2 VCM SUM2 OUT2 VBN VBNC VBPO VBPCO VDDA 0 ota2
.ic v(SUM2)={VCM:g} v(OUT2)={out2_level:.9g} v(OUT2S)={out2_level - drop_v:.9g} v(VSET)={out2_level - drop_v:.9g}

.control
tran 0.5n {10e-9 + ph1_s + 10e-9:.9g}
meas tran window_out2_v find v(OUT2) at=10n
meas tran window_start_v find v(VSET) at=10n
meas tran window_end_v find v(VSET) at={10e-9 + ph1_s:.9g}
meas tran window_sum2_v find v(SUM2) at=10n
meas tran dip_out2_v find v(OUT2) at={10e-9 + ph1_s:.9g}
meas tran dip_sum2_v find v(SUM2) at={10e-9 + ph1_s:.9g}
print window_out2_v window_start_v window_end_v
print window_sum2_v dip_out2_v dip_sum2_v
.endc
.end
"""
    return deck, ["window_out2_v", "window_start_v", "window_end_v", "window_sum2_v", "dip_out2_v", "dip_sum2_v"]


def sum2_capacitance(found, ci2_f):
    """SUM2's capacitance beyond CI2, from the dips of OUT2 and SUM2 as OTA2 feeds the RC: SUM2's
    node keeps its charge, so SUM2 moves by CI2 / (CI2 + C) of OUT2's move."""
    out2 = found["dip_out2_v"] - found["window_out2_v"]
    sum2 = found["dip_sum2_v"] - found["window_sum2_v"]
    if out2 > -1e-3 or not out2 < sum2 < 0:
        raise spice.SpiceError(f"OUT2 and SUM2 did not dip together in the PH1 window: {out2:g} V and {sum2:g} V")
    return ci2_f * (out2 / sum2 - 1)


def window_ohm(found, ph1_s, capacitance_f):
    """The RC's resistance over the PH1 window, from VSET's approach to the held OUT2."""
    before = found["window_out2_v"] - found["window_start_v"]
    after = found["window_out2_v"] - found["window_end_v"]
    if not 0 < after < before:
        raise spice.SpiceError(f"VSET did not approach OUT2 over the PH1 window: {before:g} V, then {after:g} V")
    return ph1_s / (capacitance_f * math.log(before / after))


def ota1_noise(header, netlist, rdac_current, out2_level):
    """OTA1 in unity gain through the network held in PH1: noise on SUM1, which PH1 samples.

    The floating OUT1 and SUM2 get their DC level through 1 GH, which adds no noise. The band runs
    from 1 kHz, below which the double sampling cancels the noise, to 10 GHz, past all of it.
    """
    deck = head("model: noise of OTA1 in unity gain on SUM1 with its load in PH1", header, netlist, biquad=True)
    deck += supplies()
    deck += f"""
* NETWORK IN PH1
{held_phase(1)}Idac 0 DAC {rdac_current:.9g}
Xrdac DAC 0 rdac
{NETWORK}
Xfilter OUT2S VSET 0 VDDD 0 vset_filter
Xwire OA1 OUT1 OUT2 0 biquad_wire
Cgate VSET 0 {LOAD_F:g}
Vout2 OUT2 0 {out2_level:.9g}
Lout1 OUT1 VCM 1e9
Lsum2 SUM2 VCM 1e9

* OTA1 IN UNITY GAIN
Xota1 VCM SUM1 OA1 VBN VBNC VBPO VBPCO VDDA 0 ota

* NOISE REFERENCE
* ngspice needs an input source with an AC value; this one drives nothing.
Vref ref 0 dc 0 ac 1
Cref ref 0 1p

.control
op
noise v(SUM1) Vref dec 20 1k 10g 1
setplot noise2
print all
.endc
.end
"""
    return deck


# CLOCK

def clock(header, netlist, out2_level):
    """Phase timing of clock_gen with the switch gates and latch drivers that it drives in the step."""
    deck = head("model: phase timing of clock_gen with its loads", header, netlist)
    deck += f"""Vddd vddd_src 0 {{vddd}}
Rddd vddd_src VDDD 1
Vclk clk_src 0 pulse(0 {{vddd}} 250n 0.5n 0.5n 249.5n 500n)
Rclk clk_src CLK 50
Xclock CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CLKL VDDD 0 clock_gen

* NETWORK
* The OTAs are left out, their outputs and summing nodes held through resistors.
Vvcm vcm_src 0 {VCM:g}
Rvcm vcm_src VCM 50
Vdac DAC 0 0
Vout1 out1_src 0 {VCM:g}
Rout1 out1_src OUT1 1k
Roa1 out1_src OA1 1k
Vout2 out2_src 0 {out2_level:.9g}
Rout2 out2_src OUT2 1k
Rsum1 VCM SUM1 10k
Rsum2 VCM SUM2 10k
{NETWORK}
{ph1_load("0")}"""
    deck += """
* STEP CEILING
* Between edges nothing moves, so the ceiling is 10 ns; at each edge the step falls to about
* 0.15 ns on its own. A 0.5 ns ceiling took twice the time and moved ph2_delay_s by 4 ps at tt.
.control
save v(vddd_src) v(clk) v(ph1) v(ph2)
tran 0.5n 0.8u 0 10n
let half = 0.5*v(vddd_src)[0]
meas tran t_clk_rise when v(clk)=$&half rise=1
meas tran t_ph2_rise when v(ph2)=$&half rise=1
meas tran t_ph2_fall when v(ph2)=$&half fall=1
meas tran t_ph1_rise when v(ph1)=$&half rise=1 td=0.4u
meas tran t_ph1_fall when v(ph1)=$&half fall=1 td=0.7u
let ph2_delay_s = t_ph2_rise - t_clk_rise
let ph2_s = t_ph2_fall - t_ph2_rise
let ph1_s = t_ph1_fall - t_ph1_rise
print ph2_delay_s
print ph2_s
print ph1_s
.endc
.end
"""
    return deck, ["ph2_delay_s", "ph2_s", "ph1_s"]


# SETTLING IN PH2

def ph2_settling(header, netlist, out2_rest, ph2_s, drop_v=0.1, out1_move_v=0.1):
    """Three biquads through one PH1 and then a PH2 that is held: what each PH2 leaves undone.

    CLK is high for 0.5 us, low for one PH1 and then high to the end, so that the second PH2 runs
    on until both integrators have finished. Every biquad starts at the level-0 rest.
    - A and B: level 0, B's VSET drop_v under OUT2. In PH1 the RC pulls B's OUT2 down through OTA2's
      output resistance; OUT2's distance from A's at the end of PH1 and at the end of a PH2 of
      ph2_s gives the part of that dip that CFB still sees.
    - C: level 8 on the DAC node and OUT1 out1_move_v above its rest, so that in PH2 OUT1 takes
      CIN's charge and OUT2 CC's. Each output's distance from its final value at the end of the
      PH2, over its distance as the PH2 began, is the part left undone, negative where the output
      overshoots.
    """
    deck = head("model: what a PH2 leaves undone of the integrators' moves and of the PH1 dip", header, netlist, biquad=True)
    deck += f"""
* SUPPLIES AND REFERENCES
Vdda vdda_src 0 {{vdd}}
Rvdda vdda_src VDDA 1
Vddd vddd_src 0 {{vddd}}
Rvddd vddd_src VDDD 1
Iref IREF 0 {IREF:g}
Vvcm vcm_src 0 {VCM:g}
Rvcm vcm_src VCM 50
Xbias IREF VBP VBPC VBN VBNC VBPO VBPCO VDDA 0 bias_mirror

* CLOCK: PH2, one PH1, then PH2 held
Vclk clk_src 0 pwl(0 {{vddd}} 0.5u {{vddd}} 0.5005u 0 0.75u 0 0.7505u {{vddd}})
Rclk clk_src CLK 50
"""
    for name, current in (("a", 0.0), ("b", 0.0), ("c", STEP_A)):
        deck += f"""
* BIQUAD {name.upper()}
Idac_{name} 0 dac_{name} {current:g}
Xload_{name} dac_{name} 0 rdac
XCWD_{name} dac_{name} 0 cparasitic C={DAC_NODE_F:g}
X{name} dac_{name} VCM CLK 0 vset_{name} clkl_{name} ph1_{name} VBN VBNC VBPO VBPCO VDDA VDDD 0 biquad
Cload_{name} vset_{name} 0 {LOAD_F:g}
Xdrv_{name} 0 ph1_{name} go_{name} gd_{name} VDDD 0 latch_driver m={UNITS}
"""
    vset = {"a": out2_rest, "b": out2_rest - drop_v, "c": out2_rest}
    out1 = {"a": VCM, "b": VCM, "c": VCM + out1_move_v}
    deck += "\n* START AT THE LEVEL-0 REST\n"
    for name in "abc":
        deck += (f".ic v(x{name}.out1)={out1[name]:.6f} v(x{name}.out2)={out2_rest:.6f} v(vset_{name})={vset[name]:.6f}"
                 f" v(x{name}.sum1)={VCM:g} v(x{name}.sum2)={VCM:g}\n")
    deck += f"""
.control
save v(vddd_src) v(xa.ph2) v(ph1_a) v(xa.out2) v(xb.out2) v(xc.out1) v(xc.out2)
tran 1n 3u
let half = 0.5*v(vddd_src)[0]
meas tran t_ph1_fall when v(ph1_a)=$&half fall=1 td=0.6u
meas tran t_ph2_rise when v(xa.ph2)=$&half rise=1 td=0.6u
let t_start = t_ph2_rise - 2e-9
let t_end = t_ph2_rise + {ph2_s:.9g}
meas tran dip_a_v find v(xa.out2) at=$&t_ph1_fall
meas tran dip_b_v find v(xb.out2) at=$&t_ph1_fall
meas tran end_a_v find v(xa.out2) at=$&t_end
meas tran end_b_v find v(xb.out2) at=$&t_end
meas tran start1_v find v(xc.out1) at=$&t_start
meas tran end1_v find v(xc.out1) at=$&t_end
meas tran final1_v find v(xc.out1) at=2.99u
meas tran start2_v find v(xc.out2) at=$&t_start
meas tran end2_v find v(xc.out2) at=$&t_end
meas tran final2_v find v(xc.out2) at=2.99u
print dip_a_v dip_b_v end_a_v end_b_v
print start1_v end1_v final1_v start2_v end2_v final2_v
.endc
.end
"""
    names = ["dip_a_v", "dip_b_v", "end_a_v", "end_b_v",
             "start1_v", "end1_v", "final1_v", "start2_v", "end2_v", "final2_v"]
    return deck, names


def left_undone(found, least_v=1e-3):
    """Signed parts left at the end of PH2: of OUT1's move, of OUT2's move and of the PH1 dip."""
    parts = {}
    for key, start, end, final in (("ph2_left1", "start1_v", "end1_v", "final1_v"),
                                   ("ph2_left2", "start2_v", "end2_v", "final2_v"),
                                   ("dip_left", "dip_a_v", "end_a_v", None)):
        if final is None:
            moved = found["dip_b_v"] - found["dip_a_v"]
            left = found["end_b_v"] - found["end_a_v"]
        else:
            moved = found[start] - found[final]
            left = found[end] - found[final]
        if abs(moved) < least_v:
            raise spice.SpiceError(f"{key}: the output moved by {moved:g} V only, too little to read what is left")
        parts[key] = left / moved
    return parts


# TRANSISTOR STEP

def step(header, netlist, initial):
    """The biquad alone as in the set-point bench, its bench current stepping from 0 to level 8.

    initial: node voltages of the model's level-0 rest state, for .ic on OUT1, OUT2, VSET and the
    summing nodes.
    """
    deck = head("model: biquad step from level 0 to level 8 at a falling CLK edge", header, netlist, biquad=True)
    deck += f"""
* SUPPLIES AND REFERENCES
Vdda vdda_src 0 {{vdd}}
Rvdda vdda_src VDDA 1
Vddd vddd_src 0 {{vddd}}
Rvddd vddd_src VDDD 1
Rvss VSS 0 1
Iref IREF 0 {IREF:g}
Vvcm vcm_src 0 {VCM:g}
Rvcm vcm_src VCM 50

* CLOCK
* CLK falls on every multiple of 500 ns, and the step lands on one of those edges.
Vclk clk_src 0 pulse(0 {{vddd}} 250n 0.5n 0.5n 249.5n 500n)
Rclk clk_src CLK 50

* DAC NODE
Idac 0 DAC pwl(0 0 {STEP_S:g} 0 {STEP_S + 0.5e-9:g} {STEP_A:g})
Xload DAC VSS rdac
XCWD DAC VSS cparasitic C={DAC_NODE_F:g}

* BIAS AND BIQUAD
Xbias IREF VBP VBPC VBN VBNC VBPO VBPCO VDDA VSS bias_mirror
Xbq DAC VCM CLK 0 VSET CLKL PH1 VBN VBNC VBPO VBPCO VDDA VDDD VSS biquad
Cload VSET 0 {LOAD_F:g}
{ph1_load("VSS")}
* START
* The operating point is solved with the integrators at the model's level-0 rest state, so
* a short level-0 run stands in for the long power-up of the set-point bench. The switches' charge
* offset of about 1 mV on OUT2, which the model leaves out, builds up during that run.
.ic v(xbq.out1)={initial['out1']:.6f} v(xbq.out2)={initial['out2']:.6f} v(VSET)={initial['vset']:.6f}
+ v(xbq.sum1)={initial['sum1']:.6f} v(xbq.sum2)={initial['sum2']:.6f}

.control
save v(VSET)
tran 4n {STOP_S:g}
wrdata step.dat v(VSET)
.endc
.end
"""
    return deck
