import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from measure import waves
from measure.waves import MeasureError
from model import biquad, chain, decks, params, spice, units, vset_filter
from model.dwa import UNITS
from model.params import ParameterError
from model.spice import SpiceError

CAPACITORS = {"xcin": "cin_f", "xcfb": "cfb_f", "xcd": "cd_f", "xcoff": "coff_f", "xci1": "ci1_f",
              "xcc": "cc_f", "xci2": "ci2_f", "xcl1": "cl1_f", "xcl2": "cl2_f",
              "xcs1": "cs1_f"}
DEFAULT_SEED = 1


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not set: {', '.join(missing)}")
    seed = os.environ.get("SIGNOFF_SEED") or DEFAULT_SEED
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_TEMP"]), int(seed))


def block_parameters(folder, header, netlist, temperature):
    """Every model parameter from the block simulations at this corner, and the runs, which the step joins."""
    text = netlist.read_text()
    network = spice.devices(text, "sc_network")
    network_caps = [device for device in network if device[2] == "cap_cmim"]
    filter_caps = [device for device in spice.devices(text, "vset_filter") if device[2] == "cap_cmim"]
    if not filter_caps:
        raise SpiceError("vset_filter holds no cap_cmim")
    unknown = sorted(instance for instance, *_ in network_caps if instance.lower() not in CAPACITORS)
    if unknown:
        raise SpiceError(f"sc_network holds capacitors that the model does not know: {', '.join(unknown)}")

    runs = decks.Runs(folder, header, netlist)

    # CAPACITORS AND UNITS
    sizes, cap_names = decks.capacitor_sizes(network_caps, filter_caps)
    found = spice.printed(runs.run("caps", **sizes), cap_names)
    measured = spice.printed(runs.run("units"), decks.PRINTED["units"])
    values = {}
    for instance, name in CAPACITORS.items():
        if f"c_{instance}" not in found:
            raise SpiceError(f"sc_network has no capacitor {instance.upper()}")
        values[name] = found[f"c_{instance}"]
    values["filter_f"] = sum(value for key, value in found.items() if key.startswith("cf_"))
    values["out1_wire_f"] = spice.wire_capacitance(decks.BIQUAD.read_text(), "biquad_wire", "OUT1")
    alone = [measured[f"i_unit{unit}"] for unit in range(UNITS)]
    levels = [measured[f"v_unit{unit}"] for unit in range(UNITS)]
    values["unit_currents_a"] = alone
    values["unit_voltages_v"] = levels
    values["unit_conductance_s"] = units.output_conductance(alone, levels, measured["i_all"], measured["v_all"])

    # RESISTORS, SWITCHES AND CLOCK
    # Working levels at full scale: the DAC node with every unit on and OUT2 above it by the offset.
    top = measured["v_all"]
    out2_top = top + values["coff_f"] / values["cfb_f"] * decks.VCM
    level8 = {"rdac_current": measured["i_all"], "out2_level": out2_top}
    groups = decks.switch_groups(network)
    decks.check_placed("resistors", decks.switch_lines(groups), decks.is_switch)
    resistors_log = runs.run("resistors", dac_level=top, **level8)
    clock_log = runs.run("clock", out2_level=out2_top)
    found = spice.printed(resistors_log, ["rdac_ohm", "filter_ohm", *(decks.switch_name(*group) for group in groups)])
    values["rdac_ohm"] = found.pop("rdac_ohm")
    output_switch = filter_switch(groups)
    values["filter_ohm"] = found.pop("filter_ohm") + found.pop(decks.switch_name(*output_switch))
    transfer = {group: devices for group, devices in groups.items() if group != output_switch}
    values["sample_switch_ohm"], values["transfer_switch_ohm"] = switch_resistances(transfer, found)
    values.update(spice.printed(clock_log, decks.PRINTED["clock"]))

    # OTAS
    found = spice.printed(runs.run("otas", **level8), decks.PRINTED["otas"])
    for name in ("ota1_gain", "ota2_gain", "ota1_ugf_hz", "ota2_ugf_hz"):
        values[name] = found[name]

    # THE RC OVER ONE PH1 WINDOW, OTA2 HOLDING OUT2
    found = spice.printed(runs.run("ph1_window", ph1_width=values["ph1_s"], **level8), decks.PRINTED["ph1_window"])
    window = decks.window_ohm(found, values["ph1_s"], values["filter_f"] + decks.LOAD_F)
    values["ota2_hold_ohm"] = window - values["filter_ohm"]
    values["sum2_f"] = decks.sum2_capacitance(found, values["ci2_f"])

    # WHAT PH2 LEAVES UNDONE
    out2_rest = values["coff_f"] / values["cfb_f"] * decks.VCM
    settling_log = runs.run("ph2_settling", out2_level0=round(out2_rest, 6), ph2_width=values["ph2_s"])
    values.update(decks.left_undone(spice.printed(settling_log, decks.PRINTED["ph2_settling"])))

    # OTA1 NOISE IN PH1
    # The switches and rdac are left out, because noise.py draws their sampled noise as kT/C.
    noise_log = runs.run("ota1_noise", **level8)
    values["ota1_sampled_noise_v"] = amplifier_noise(spice.noise_sources(noise_log))

    # BENCH CONDITIONS
    values.update(temperature_c=temperature, vcm_v=decks.VCM, clock_hz=decks.CLOCK_HZ,
                  dac_node_f=decks.DAC_NODE_F, load_f=decks.LOAD_F)
    params.save_mapping(values, folder / "parameters.json")
    return params.load_file(folder / "parameters.json"), runs


def filter_switch(groups):
    """The switch group that joins OUT2 to the RC, which the model counts in series with its resistor."""
    found = [group for group in groups if group[:2] == ("OUT2S", "OUT2")]
    if len(found) != 1:
        raise SpiceError("sc_network needs exactly one switch group from OUT2 to OUT2S")
    return found[0]


def switch_resistances(groups, found):
    """The DAC node's sampling switch, and the worst of the others."""
    sample = [decks.switch_name(*group) for group in groups if group[1] == "DAC"]
    if len(sample) != 1:
        raise SpiceError("sc_network needs exactly one switch group on the DAC node")
    others = [found[decks.switch_name(*group)] for group in groups if group[1] != "DAC"]
    if not others:
        raise SpiceError("sc_network has no transfer switch")
    return found[sample[0]], max(others)


def amplifier_noise(sources):
    """Root sum of squares of every noise source outside sc_network and rdac."""
    kept = [value for name, value in sources.items() if ".xnetwork." not in name and ".xrdac." not in name]
    if not kept or len(kept) == len(sources):
        raise SpiceError("the noise run must name sources both in and outside sc_network and rdac")
    return math.sqrt(sum(value ** 2 for value in kept))


def rest_state(parameters):
    """Node voltages of the model at level 0, for the transistor step's .ic."""
    net = biquad.network(parameters)
    y1, y2 = biquad.dc_state(net, 0.0)
    vcm = parameters.vcm_v
    return {"out1": vcm + y1, "out2": vcm + y2, "vset": vcm + y2,
            "sum1": vcm - y1 / parameters.ota1_gain, "sum2": vcm - y2 / parameters.ota2_gain}


def block_figures(parameters):
    """The biquad's poles and the block figures that set them, from the model alone."""
    f0, q = biquad.f0_and_q(biquad.network(parameters))
    currents = np.asarray(parameters.unit_currents_a)
    offset1, offset2 = biquad.offset_gains(parameters)
    return {
        "biquad_q": q,
        "biquad_f0_khz": 1e-3 * f0,
        "ota1_gain_db": 20 * math.log10(parameters.ota1_gain),
        "ota1_ugf_mhz": 1e-6 * parameters.ota1_ugf_hz,
        "ota2_gain_db": 20 * math.log10(parameters.ota2_gain),
        "ota2_ugf_mhz": 1e-6 * parameters.ota2_ugf_hz,
        "ota1_offset_gain": offset1,
        "ota2_offset_gain": offset2,
        "ota1_sampled_noise_uv": 1e6 * parameters.ota1_sampled_noise_v,
        "out1_share": biquad.share(parameters),
        "unit_current_ua": 1e6 * currents.mean(),
        "unit_spread_pct": 100 * (currents.max() - currents.min()) / currents.mean(),
        "rdac_kohm": 1e-3 * parameters.rdac_ohm,
        "filter_tau_us": 1e6 * vset_filter.time_constant(parameters),
        "ota2_hold_kohm": 1e-3 * parameters.ota2_hold_ohm,
        "ph2_left1_pct": 100 * parameters.ph2_left1,
        "ph2_left2_pct": 100 * parameters.ph2_left2,
        "dip_left_pct": 100 * parameters.dip_left,
        "ph2_delay_ns": 1e9 * parameters.ph2_delay_s,
    }


def loop_figures(folder, header, netlist, temperature, seed):
    return block_figures(block_parameters(folder, header, netlist, temperature)[0])


def figures(folder, header, netlist, temperature, seed):
    parameters, runs = block_parameters(folder, header, netlist, temperature)
    rest = {f"ic_{node}": round(level, 6) for node, level in rest_state(parameters).items()}
    process = runs.start("step", **rest)
    try:
        # MODEL, while the transistors run
        time, vset = chain.step(parameters, decks.STEP_S, decks.STOP_S, 0.0, decks.STEP_A)
        model_settle, _, model_final = chain.settling(time, vset, decks.STEP_S)
        sndr = chain.sndr(parameters, np.random.default_rng(seed))

        # TRANSISTORS
        spice.finish(folder, "step", process)
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    time, (vset,) = waves.read_wrdata(folder / "step.dat", 1)
    settle, initial, final = chain.settling(time, vset, decks.STEP_S)
    if settle <= 0:
        raise MeasureError("the transistor step settled at once: VSET did not move")

    return {
        "settle_error_pct": 100 * abs(model_settle - settle) / settle,
        "settle_us": 1e6 * settle,
        "model_settle_us": 1e6 * model_settle,
        "vset_level0_v": initial,
        "vset_level8_v": final,
        "model_vset_level8_v": model_final,
        "sndr_db": sndr,
        **block_figures(parameters),
    }


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


# the whole model bench, or the block simulations and the model's biquad alone
MODES = {"step": figures, "biquad": loop_figures}


def main(arguments):
    if len(arguments) > 1 or (arguments and arguments[0] not in MODES):
        print(f"usage: python3 -m model.bench [{'|'.join(MODES)}]", file=sys.stderr)
        return 2
    mode = MODES[arguments[0] if arguments else "step"]
    try:
        folder, header, netlist, temperature, seed = environment()
        spice.write_spiceinit(folder)
        found = mode(folder, header, netlist, temperature, seed)
    except (SpiceError, ParameterError, MeasureError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    found["bench_cpu_s"] = cpu_seconds()
    for name, value in found.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
