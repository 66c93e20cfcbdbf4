import dataclasses
import json
import math
from pathlib import Path

from model.dwa import UNITS


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    # CONDITIONS OF THE RUN
    temperature_c: float
    vcm_v: float
    clock_hz: float
    ph1_s: float                  # PH1 high
    ph2_s: float                  # PH2 high
    ph2_delay_s: float            # CLK rise to PH2 rise

    # DAC
    unit_currents_a: tuple        # each unit alone into rdac
    unit_voltages_v: tuple        # DAC node with that unit alone
    unit_conductance_s: float     # output conductance of one unit
    rdac_ohm: float
    dac_node_f: float
    sample_switch_ohm: float

    # SWITCHED-CAPACITOR NETWORK
    cin_f: float
    cfb_f: float
    cd_f: float
    coff_f: float
    ci1_f: float
    cc_f: float
    ci2_f: float
    cl1_f: float
    cs1_f: float                  # on SUM1 for OTA1's unity-gain loop
    cl2_f: float
    out1_wire_f: float            # wire on OUT1, from biquad_wire
    transfer_switch_ohm: float    # worst transmission gate at its own voltage
    ph2_left1: float              # part of OUT1's move that PH2 leaves undone, negative past it
    ph2_left2: float              # the same for OUT2
    dip_left: float               # part of OUT2's dip at the end of PH1 left at the end of PH2

    # OTAS
    ota1_gain: float
    ota1_ugf_hz: float
    ota2_gain: float
    sum2_f: float                 # on SUM2 beyond CI2 in PH1, mostly OTA2's input pair
    ota2_ugf_hz: float
    ota1_sampled_noise_v: float   # rms on SUM1 in unity gain in PH1, from .noise
    ota2_hold_ohm: float          # the RC's resistance over a PH1 window beyond filter_ohm: OTA2 holding OUT2

    # VSET FILTER
    filter_ohm: float             # the RC's resistor and its PH1 switch
    filter_f: float
    load_f: float


# Bounds well outside every corner, so that only a broken simulation or parse lands outside.
RANGES = {
    "temperature_c": (-60.0, 150.0),
    "vcm_v": (0.4, 0.8),
    "clock_hz": (0.5e6, 8e6),
    "ph1_s": (50e-9, 500e-9),
    "ph2_s": (50e-9, 500e-9),
    "ph2_delay_s": (0.0, 100e-9),
    "unit_currents_a": (5e-6, 15e-6),
    "unit_voltages_v": (0.01, 0.1),
    "unit_conductance_s": (-1e-8, 1e-6),
    "rdac_ohm": (3e3, 8e3),
    "dac_node_f": (1e-15, 5e-12),
    "sample_switch_ohm": (10.0, 1e5),
    "cin_f": (20e-15, 2e-12),
    "cfb_f": (20e-15, 2e-12),
    "cd_f": (10e-15, 2e-12),
    "coff_f": (10e-15, 2e-12),
    "ci1_f": (20e-15, 5e-12),
    "cc_f": (20e-15, 2e-12),
    "ci2_f": (20e-15, 5e-12),
    "cl1_f": (0.0, 10e-12),
    "cs1_f": (0.0, 5e-12),
    "cl2_f": (0.0, 10e-12),
    "out1_wire_f": (0.0, 1e-12),
    "transfer_switch_ohm": (10.0, 1e5),
    "ph2_left1": (-0.5, 0.5),
    "ph2_left2": (-0.5, 0.5),
    "dip_left": (-0.5, 0.5),
    "ota1_gain": (10.0, 1e8),
    "ota1_ugf_hz": (1e5, 1e10),
    "ota2_gain": (10.0, 1e8),
    "sum2_f": (0.0, 10e-12),
    "ota2_ugf_hz": (1e5, 1e10),
    "ota1_sampled_noise_v": (1e-6, 5e-3),
    "ota2_hold_ohm": (10.0, 1e6),
    "filter_ohm": (5e3, 500e3),
    "filter_f": (0.5e-12, 50e-12),
    "load_f": (0.0, 20e-12),
}

PER_UNIT = ("unit_currents_a", "unit_voltages_v")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"parameter {name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"parameter {name} is not finite: {value}")
    low, high = RANGES[name]
    if not low <= value <= high:
        raise ParameterError(f"parameter {name} = {value:g} is outside {low:g} to {high:g}")
    return value


def load(mapping):
    """Parameters from a mapping of names to numbers; anything missing, extra or odd raises."""
    names = [field.name for field in dataclasses.fields(Parameters)]
    missing = [name for name in names if name not in mapping]
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    extra = sorted(set(mapping) - set(names))
    if extra:
        raise ParameterError(f"unknown parameters: {', '.join(extra)}")
    values = {}
    for name in names:
        if name in PER_UNIT:
            entries = mapping[name]
            if not isinstance(entries, (list, tuple)) or len(entries) != UNITS:
                raise ParameterError(f"parameter {name} needs {UNITS} numbers, found {entries!r}")
            values[name] = tuple(_number(name, entry) for entry in entries)
        else:
            values[name] = _number(name, mapping[name])
    return Parameters(**values)


def load_file(path):
    try:
        mapping = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(mapping, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    return load(mapping)


def save_mapping(mapping, path):
    Path(path).write_text(json.dumps(mapping, indent=1, sort_keys=True) + "\n")


def save(parameters, path):
    save_mapping(dataclasses.asdict(parameters), path)
