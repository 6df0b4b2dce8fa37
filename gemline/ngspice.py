"""One batch ngspice run with its output screened, and the run facts that the benches log."""

import re
import subprocess

# A run that prints any of these has failed, whatever it printed after
ERRORS = re.compile(r"^\s*(error|fatal)\b|^warning from checkvalid|failed!|no such vector|simulation\(s\) aborted|"
                    r"timestep too small|mismatched xspice", re.I | re.M)
FACTS = {"accepted_points": re.compile(r"(?m)^\s*Accepted timepoints\s*=\s*(\d+)"),
         "analysis_s": re.compile(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)")}


class NgspiceError(Exception):
    pass


def run(deck, log, timeout=1800):
    """ngspice -b on deck in its own folder; the output goes to log and is returned, or NgspiceError."""
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=timeout)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exited with {done.returncode}; see {log}")
    if found := ERRORS.search(text):
        raise NgspiceError(f"ngspice: {text[found.start():].split(chr(10))[0].strip()}; see {log}")
    if "Doing analysis at TEMP" not in text:
        raise NgspiceError(f"the deck ran no analysis; see {log}")
    return text


def facts(text):
    """Accepted time points and analysis seconds that `rusage all` printed, summed over the analyses."""
    return {name: sum(float(value) for value in pattern.findall(text)) for name, pattern in FACTS.items()}
