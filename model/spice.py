import os
import re
import subprocess
from pathlib import Path

from measure import waves
from measure.waves import MeasureError

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# lines of an ngspice log that void a run
FAILURES = re.compile(
    r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted|singular matrix|"
    r"no such vector|transient op started|could not find include file).*$")


class SpiceError(RuntimeError):
    pass


def write_spiceinit(folder):
    """The kit's compiled models, one thread and full precision in printed values."""
    root = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = root / name
        if not path.is_file():
            raise SpiceError(f"the kit's compiled model {path} is missing (is PDK_ROOT set?)")
        lines.append(f"osdi {path}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def start(folder, name, deck, variables):
    """Start ngspice in batch mode on a deck, in the folder and with the environment variables that
    its includes name; the log is NAME.log in the folder."""
    folder = Path(folder)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env={**os.environ, **variables})
    log.close()
    return process


def finish(folder, name, process):
    """Wait for a run and return its log; a non-zero exit or an error line in the log raises."""
    code = process.wait()
    text = (Path(folder) / f"{name}.log").read_text(errors="replace")
    failure = FAILURES.search(text)
    if code != 0 or failure:
        reason = failure.group(0).strip() if failure else f"ngspice exited with {code}"
        raise SpiceError(f"{name}: {reason} (see {Path(folder) / (name + '.log')})")
    return text


def printed(text, names):
    """The last value printed under each name as 'name = number'; missing or not finite raises."""
    try:
        return waves.printed_values(text, names)
    except MeasureError as error:
        raise SpiceError(str(error)) from None


def subcircuit(netlist_text, name):
    """Device lines of one .subckt of a netlist, continuation lines joined."""
    lines, inside, body = netlist_text.splitlines(), False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            continue
        if inside and keyword == ".ends":
            return body
        if inside and not line.startswith("*"):
            if line.startswith("+") and body:
                body[-1] += " " + line[1:].strip()
            else:
                body.append(line.strip())
    raise SpiceError(f"the netlist holds no complete subcircuit {name}")


def devices(netlist_text, name):
    """Subcircuit instances in one subcircuit: (instance, nodes, model, parameters) in netlist order."""
    found = []
    for line in subcircuit(netlist_text, name):
        words = line.split()
        positional = [word for word in words if "=" not in word]
        if words[0][0].lower() != "x" or len(positional) < 3:
            continue
        parameters = " ".join(word for word in words if "=" in word)
        found.append((positional[0], positional[1:-1], positional[-1], parameters))
    return found


def noise_sources(text):
    """Integrated output noise of each noise source from a printed noise2 plot, as {name: rms volts}.

    ngspice prints a total for each device (onoise_total_DEVICE) and one for each of its sources
    (onoise_total_DEVICE_SOURCE). Only the sources are kept, because the device totals of the
    kit's compiled models come out 1e10 too high. Their root sum of squares must match
    onoise_total, or the run raises.
    """
    found = [(match.group(1), match.group(2)) for match in re.finditer(r"(?m)^onoise_total_(\S+) = (\S+)\s*$", text)]
    total = re.search(r"(?m)^onoise_total = (\S+)\s*$", text)
    if not found or not total:
        raise SpiceError("the log holds no integrated noise of each source")
    try:
        values = [(name, float(value)) for name, value in found]
        total = float(total.group(1))
    except ValueError as error:
        raise SpiceError(f"garbled integrated noise: {error}") from None
    names = {name for name, _value in values}
    sources = {}
    for name, value in values:
        device, _, _source = name.rpartition("_")
        while device and device not in names:
            device = device.rpartition("_")[0]
        if device:
            sources[name] = sources.get(name, 0.0) + value ** 2
    summed = sum(sources.values())
    if not sources or not 0.95 * total ** 2 <= summed <= 1.05 * total ** 2:
        raise SpiceError(f"the noise sources sum to {summed ** 0.5:g} V, not to onoise_total = {total:g} V")
    return {name: power ** 0.5 for name, power in sources.items()}


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    """A SPICE number with its scale suffix (20f, 1.5meg); anything else raises."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise SpiceError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def wire_capacitance(netlist_text, name, net):
    """Sum of the C= of every two-terminal cparasitic from net to VSS in one subcircuit."""
    total, found = 0.0, False
    for instance, nodes, model, parameters in devices(netlist_text, name):
        if model != "cparasitic" or nodes[0] != net:
            continue
        values = dict(word.split("=", 1) for word in parameters.split())
        if nodes[1:] != ["VSS"] or "C" not in values:
            raise SpiceError(f"{name}: {instance} is not a capacitor C= from {net} to VSS")
        total += number(values["C"])
        found = True
    if not found:
        raise SpiceError(f"{name} holds no wire capacitance on {net}")
    return total
