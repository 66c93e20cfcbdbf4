import math
import re
from pathlib import Path

from model import spice
from model.dwa import UNITS

ROOT = Path(__file__).resolve().parent.parent
BIQUAD = ROOT / "netlist" / "biquad.spice"
DECKS = ROOT / "benches" / "model"
CONDITIONS = "conditions.spice"       # written into the run folder, included by the decks

# BENCH CONDITIONS
# The decks under benches/model are written for these values.
VCM = 0.6
CLOCK_HZ = 2e6
DAC_NODE_F = 100e-15          # stands in for the array on the DAC node, as in the set-point bench
LOAD_F = 2e-12                # gate load on VSET
STEP_A = 80e-6                # level 8 from the bench current source
STEP_S = 2.5e-6
STOP_S = 20e-6
PROBE_V = 1e-3                # across a resistor or switch for its resistance

PHASES = ("PH1", "PH1B", "PH1E", "PH1EB", "PH2", "PH2B", "PH2E", "PH2EB")
NETWORK_PORTS = ("DAC", "VCM", "SUM1", "OUT1", "OA1", "SUM2", "OUT2", "OUT2S", *PHASES, "VDDD", "VSS")

# what each deck prints, where it does not follow the netlist
PRINTED = {
    "units": [f"i_unit{unit}" for unit in range(UNITS)] + [f"v_unit{unit}" for unit in range(UNITS)] + ["i_all", "v_all"],
    "clock": ["ph2_delay_s", "ph2_s", "ph1_s"],
    "otas": ["ota1_gain", "ota2_gain", "ota1_ugf_hz", "ota2_ugf_hz", "ota1_out_v", "ota2_out_v"],
    "ph1_window": ["window_out2_v", "window_start_v", "window_end_v", "window_sum2_v", "dip_out2_v", "dip_sum2_v"],
    "ph2_settling": ["dip_a_v", "dip_b_v", "end_a_v", "end_b_v",
                     "start1_v", "end1_v", "final1_v", "start2_v", "end2_v", "final2_v"],
}


# DECKS AND CONDITIONS

def deck(name):
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise spice.SpiceError(f"there is no deck {path}")
    return path


def taken(text):
    """Names that a deck takes from conditions.spice: those of its .param lines, which must come
    before it includes the file."""
    names, included = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".param":
            if included:
                raise spice.SpiceError(f"a .param after {CONDITIONS} would override it: {line.strip()}")
            found = re.findall(r"([A-Za-z_]\w*)\s*=", line[len(words[0]):])
            if not found:
                raise spice.SpiceError(f"unread .param line: {line.strip()}")
            names += [name.lower() for name in found]
        elif keyword == ".include" and len(words) > 1 and words[1] == f"$SIGNOFF_DIR/{CONDITIONS}":
            included = True
    if names and not included:
        raise spice.SpiceError(f"the deck takes {', '.join(names)} but does not include $SIGNOFF_DIR/{CONDITIONS}")
    return names


def conditions_text(values):
    lines = []
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise spice.SpiceError(f"condition {name} is not a finite number: {value!r}")
        lines.append(f".param {name}={value:.9g}")
    return "\n".join(lines) + "\n"


class Runs:
    """The model decks run in one folder, whose conditions.spice holds every condition given so far."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.variables = {"SIGNOFF_DIR": str(self.folder.resolve()), "SIGNOFF_HEADER": str(Path(header).resolve()),
                          "SIGNOFF_NETLIST": str(Path(netlist).resolve())}
        self.given = {}

    def start(self, name, /, **conditions):
        path = deck(name)
        wanted = taken(path.read_text())
        missing = sorted(set(wanted) - set(conditions))
        unused = sorted(set(conditions) - set(wanted))
        if missing:
            raise spice.SpiceError(f"{path.name} takes {', '.join(missing)}, which the bench does not give")
        if unused:
            raise spice.SpiceError(f"{path.name} does not take {', '.join(unused)}")
        text = conditions_text({**self.given, **conditions})
        for key, value in conditions.items():
            if key in self.given and self.given[key] != value:
                raise spice.SpiceError(f"{path.name}: condition {key} = {value:g} differs from {self.given[key]:g} given before")
        self.given.update(conditions)
        (self.folder / CONDITIONS).write_text(text)
        return spice.start(self.folder, name, path, self.variables)

    def run(self, name, /, **conditions):
        return spice.finish(self.folder, name, self.start(name, **conditions))


# DEVICES OF THE NETLIST

def placed(text, chosen):
    """Device lines of a deck, continuation lines joined and spaces made single, for which
    chosen(instance, model) holds."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    found = []
    for line in lines:
        words = line.split()
        positional = [word for word in words if "=" not in word]
        if words[0][0].lower() == "x" and chosen(positional[0], positional[-1]):
            found.append(" ".join(words))
    return found


def differences(text, expected, chosen):
    """Expected device lines that a deck lacks, and chosen lines of the deck that are not expected."""
    found = {line.lower() for line in placed(text, chosen)}
    wanted = {" ".join(line.split()).lower() for line in expected}
    return sorted(wanted - found), sorted(found - wanted)


def check_placed(name, expected, chosen):
    path = deck(name)
    missing, extra = differences(path.read_text(), expected, chosen)
    if missing or extra:
        raise spice.SpiceError(f"{path.name} no longer matches the netlist: it lacks {'; '.join(missing) or 'nothing'}, "
                               f"and holds {'; '.join(extra) or 'nothing more'}")


def capacitor_sizes(network_caps, filter_caps):
    """w, l and m of each cap_cmim of sc_network (c_) and vset_filter (cf_), as caps.sp takes them,
    and the names under which it prints their capacitances."""
    sizes, names = {}, []
    for prefix, caps in (("c", network_caps), ("cf", filter_caps)):
        for instance, _nodes, _model, parameters in caps:
            name = f"{prefix}_{instance.lower()}"
            values = {key.lower(): value for key, value in (word.split("=", 1) for word in parameters.split())}
            if sorted(values) != ["l", "m", "w"]:
                raise spice.SpiceError(f"{instance}: caps.sp sets w, l and m of a cap_cmim, not {parameters}")
            sizes.update({f"{name}_{key}": spice.number(values[key]) for key in ("w", "l", "m")})
            names.append(name)
    return sizes, names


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


def switch_lines(groups):
    """Each switch of sc_network as resistors.sp places it: gate on, between its group's nets a_ (inner)
    and b_ (outer)."""
    lines = []
    for (inner, outer, phase), devices in groups.items():
        name = switch_name(inner, outer, phase)
        for instance, (drain, _gate, source, bulk), model, parameters in devices:
            gate = "VDDD" if "nmos" in model else "0"
            nets = {inner: f"a_{name}", outer: f"b_{name}"}
            body = "0" if bulk == "VSS" else "VDDD"
            lines.append(f"{instance}_{name} {nets[drain]} {gate} {nets[source]} {body} {model} {parameters}")
    return lines


def is_switch(instance, _model):
    return "_ron_" in instance.lower()


# THE RC OVER ONE PH1 WINDOW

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



# SETTLING IN PH2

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
