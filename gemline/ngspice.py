"""One batch ngspice run with its output screened, the deck that a command bench runs, and the run
facts that the benches log."""

import math
import os
import re
import subprocess
from pathlib import Path

# A run that prints any of these has failed, whatever it printed after
ERRORS = re.compile(r"^\s*(error|fatal)\b|^warning from checkvalid|failed!|no such vector|simulation\(s\) aborted|"
                    r"timestep too small|mismatched xspice", re.I | re.M)
# Newton, gmin stepping and source stepping have all failed, and ngspice goes on from a short
# transient (10 us unless the deck's optran says otherwise): nodes fed only by pseudo-resistors stay
# where that left them, so no figure may come from it. A deck that settles on purpose runs
# `optran 0 0 0 STEP STOP 0`, which starts the same transient with no failed step before it.
FALLBACK = re.compile(r"failed[ \t]*\r?\n(?:[ \t]*\r?\n)*[ \t]*Note: Transient op started", re.I)
FACTS = {"accepted_points": re.compile(r"(?m)^\s*Accepted timepoints\s*=\s*(\d+)"),
         "analysis_s": re.compile(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)")}
INCLUDE = re.compile(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""")
LEAF = re.compile(r"build/xschem/(\w+)\.spice")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# largest distance of an op from the settled transient that it starts from, at an OTA input (pm and
# noise benches): a tenth of the DC paths' 20 mV, above the transient's own residual after 60 ms
# (about 0.6 mV at stage 1)
DRIFT_MV = 2.0


class NgspiceError(Exception):
    pass


def compose(source, root, changes, title):
    """A command bench's deck: signoff's header and cells, then the plain deck source without its
    title and .end, its relative includes made absolute, a leaf netlist kept only where the cells
    do not define that leaf, and .param lines for changes at the end."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise NgspiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    try:
        cells = Path(netlist).read_text()
        lines = Path(source).read_text().split("\n")[1:]
    except OSError as error:
        raise NgspiceError(f"cannot read the deck or the cells ({error})") from None
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", cells)}
    body = []
    for line in lines:
        match = INCLUDE.match(line)
        if line.strip().lower() == ".end":
            continue
        if not match:
            body.append(line)
            continue
        leaf = LEAF.fullmatch(match[1])
        if leaf and leaf[1].lower() in defined:
            continue
        path = Path(match[1]) if os.path.isabs(match[1]) else Path(root) / match[1]
        if not path.is_file():
            raise NgspiceError(f"{source}: {match[1]} is missing")
        body.append(f'.include "{path}"')
    overrides = [f".param {name}={value}" for name, value in changes.items()]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body, *overrides, ".end", ""])


def run(deck, log, timeout=1800):
    """ngspice -b on deck in its own folder; the output goes to log and is returned, or NgspiceError."""
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=timeout)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exited with {done.returncode}; see {log}")
    check(text, log)
    return text


def check(text, log=None):
    """NgspiceError if the output shows an error or an operating point from the transient fallback."""
    where = f"; see {log}" if log else ""
    if found := ERRORS.search(text):
        raise NgspiceError(f"ngspice: {text[found.start():].split(chr(10))[0].strip()}{where}")
    if FALLBACK.search(text):
        raise NgspiceError(f"ngspice: the operating point failed and fell back on a transient{where}")
    if "Doing analysis at TEMP" not in text:
        raise NgspiceError(f"the deck ran no analysis{where}")


def printed(text, names, error=NgspiceError):
    """The last value printed on a line of its own as 'name = number' for each name; error (an
    exception class) if one is missing or not finite."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
        if not found:
            raise error(f"the deck printed no '{name} = number'")
        values[name] = float(found[-1])
        if not math.isfinite(values[name]):
            raise error(f"{name} is not finite")
    return values


def settled(values, names, error=NgspiceError):
    """error if an op figure in names (printed in mV) lies more than DRIFT_MV from the settled
    transient's state."""
    for name in names:
        if not abs(values[name]) <= DRIFT_MV:
            raise error(f"{name} = {values[name]:g}: the op lies more than {DRIFT_MV} mV from the settled transient")


def facts(text):
    """Accepted time points and analysis seconds that `rusage all` printed, summed over the analyses."""
    return {name: sum(float(value) for value in pattern.findall(text)) for name, pattern in FACTS.items()}
