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


def start(folder, name, deck):
    """Write NAME.sp in the folder and start ngspice on it in batch mode; the log is NAME.log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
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


def run(folder, name, deck):
    return finish(folder, name, start(folder, name, deck))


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
