"""Input-referred noise estimate from the held-phase .noise runs that benches/noise.sp writes.

Run as `python3 -m gemline.noise` with SIGNOFF_DIR naming the run folder, after the deck.
"""

import math
import os
import re
import sys
from pathlib import Path

from . import ngspice

BOLTZMANN = 1.380649e-23
CHOP_HZ = 50e3
SIGNAL_HZ = 1e3
ELECTRODE_LEAK = 10e6         # electrode model of the specification
ELECTRODE_SERIES = 10e3
ELECTRODE_CAP = 1.7e-9
STAGE1 = ("xcore", "xfb1")    # instances of stage 1; the rest of the channel follows it
TOP = 5
# scalars that the deck prints, with the unit that the name carries
SCALARS = ("temp_c", "stage1_gain", "cin1_pf", "tg_ron_ohm", "r_vg_ohm", "stage2_gain", "electrode_nv")
# the op's distance from the settled transient at each OTA input, in mV
DRIFTS = ("drift_in1_mv", "drift_in2_mv")
NUMBER = ngspice.NUMBER


class NoiseError(Exception):
    """A missing, garbled or inconsistent input."""


def read_spectrum(path, frequency):
    """Densities of one single-frequency noise run ('name = value' lines of `print all`)."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: cannot read ({error})") from None
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        # OSDI devices name their parts in words (onoise_n.x1.nr1_body thermal noise)
        match = re.fullmatch(rf"\s*(\S[^=]*?)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise NoiseError(f"{path}: not a 'name = value' line: {line.strip()[:60]}")
        values[match.group(1).lower()] = float(match.group(2))
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise NoiseError(f"{path}: no {name}")
    if not all(math.isfinite(value) and value >= 0 for value in values.values()):
        raise NoiseError(f"{path}: a negative or non-finite value")
    if not math.isclose(values["frequency"], frequency, rel_tol=1e-6):
        raise NoiseError(f"{path}: run at {values['frequency']:g} Hz, not {frequency:g} Hz")
    if values["onoise_spectrum"] <= 0 or values["inoise_spectrum"] <= 0:
        raise NoiseError(f"{path}: zero total noise")
    return values


def devices(spectrum):
    """Output density of each noise generator's device: a name that extends another name by '_'
    is a component of that device (_flicker, or an OSDI part named in words) and is left out, as
    the device's own line holds it. Looked up in a set: the whole channel lists some 4500 names."""
    names = {name[len("onoise_"):] for name in spectrum if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {name: spectrum["onoise_" + name] for name in names
              if not any(name[:index] in names for index, letter in enumerate(name) if letter == "_")}
    if not totals:
        raise NoiseError("the noise run lists no device contributions")
    return totals


def instance(device):
    """Instance path of a device (n.xcore.x12.nsg13_hv_pmos -> xcore.x12)."""
    parts = device.split(".")
    if len(parts) >= 3 and len(parts[0]) == 1:
        return ".".join(parts[1:-1])
    return device


def group(device):
    """Top-level instance that holds a device, or 'top' for the bench's own elements."""
    path = instance(device)
    return path.split(".")[0] if "." in path else "top"


def quadrature(values):
    return math.sqrt(sum(value * value for value in values))


def sampled_term(celsius, cin, ron, r_vg):
    """kT Cin1 charge sampled through the electrode and TG at each swap, as a density at the input."""
    r_in = 1 / (2 * CHOP_HZ * cin)
    r_th = ELECTRODE_SERIES + ron
    share = r_th / (r_th + r_vg)
    reactance = 1 / (2 * math.pi * SIGNAL_HZ * ELECTRODE_CAP)
    electrode = ELECTRODE_LEAK * math.hypot(ELECTRODE_SERIES, reactance) / math.hypot(ELECTRODE_LEAK + ELECTRODE_SERIES, reactance)
    current = math.sqrt(share * 4 * BOLTZMANN * (celsius + 273.15) / r_in)
    return current * 2 * electrode, share


def describe(device, netlist):
    """The device's line in the expanded deck, up to its sizes, for the contributor list."""
    for line in netlist:
        if line.lower().startswith(device + " "):
            words = line.split()
            kept = [word for word in words[1:] if not word.startswith(("as=", "ad=", "ps=", "pd=", "nf=", "mult=", "dta=", "ngcon=", "delvto=", "factuo="))]
            return " ".join(kept[:8])
    return ""


def figures(folder):
    """Every figure of the bench, the estimate first, and the contributor lines."""
    folder = Path(folder)
    try:
        text = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise NoiseError(f"{folder / 'run.log'}: cannot read ({error})") from None
    ngspice.check(text)
    scalars = ngspice.printed(text, SCALARS, NoiseError)
    ngspice.settled(ngspice.printed(text, DRIFTS, NoiseError), DRIFTS, NoiseError)
    for name in SCALARS[1:6]:
        if scalars[name] <= 0:
            raise NoiseError(f"{name} = {scalars[name]:g} is not positive")
    stage1 = read_spectrum(folder / "noise_stage1_50k.txt", CHOP_HZ)
    channel = read_spectrum(folder / "noise_channel_1k.txt", SIGNAL_HZ)

    gain1 = stage1["onoise_spectrum"] / stage1["inoise_spectrum"]
    if not math.isclose(gain1, scalars["stage1_gain"], rel_tol=0.02):
        raise NoiseError(f"stage-1 gain {gain1:.4g} from the noise run against {scalars['stage1_gain']:.4g} from the ac run")
    ota1 = stage1["inoise_spectrum"]

    after = {device: value for device, value in devices(channel).items() if group(device) not in STAGE1}
    stage2 = quadrature(after.values()) / scalars["stage2_gain"] / scalars["stage1_gain"]
    electrode = scalars["electrode_nv"] * 1e-9
    total = quadrature((ota1, electrode, stage2))
    sampled, share = sampled_term(scalars["temp_c"], scalars["cin1_pf"] * 1e-12, scalars["tg_ron_ohm"], scalars["r_vg_ohm"])

    lines = [f"in_nv = {total * 1e9:.6g}",
             f"ota1_50k_nv = {ota1 * 1e9:.6g}",
             f"stage2_nv = {stage2 * 1e9:.6g}",
             f"sampled_nv = {sampled * 1e9:.6g}",
             f"with_sampling_nv = {math.hypot(total, sampled) * 1e9:.6g}",
             f"kappa = {share:.6g}"]

    referred = {device: value / gain1 for device, value in devices(stage1).items()}
    groups = {}
    for device, value in referred.items():
        groups.setdefault(group(device), []).append(value)
    for name in sorted(groups):
        lines.append(f"group_{name}_50k_nv = {quadrature(groups[name]) * 1e9:.6g}")

    try:
        netlist = (folder / "expanded.sp").read_text(errors="replace").splitlines()
    except OSError:
        netlist = []
    ranked = sorted(referred.items(), key=lambda item: item[1], reverse=True)[:TOP]
    notes = [f"noise: stage-1 contributor {rank} at 50 kHz, {value * 1e9:.3g} nV/rtHz at the input: "
             f"{instance(device)} ({describe(device, netlist) or device})"
             for rank, (device, value) in enumerate(ranked, 1)]
    return lines, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines, notes = figures(folder)
    except (NoiseError, ngspice.NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + notes))
    text = (Path(folder) / "run.log").read_text(errors="replace")
    for name, value in ngspice.facts(text).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
