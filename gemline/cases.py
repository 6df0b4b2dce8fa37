"""Runs a bench deck once per case, each in a fresh ngspice process, then prints the bench's figures.

ngspice's d_cosim cannot start Icarus a second time in one process, so a deck that holds the
logic runs one transient per process; `alterparam` and `reset` would leave the logic dead.
Run as `python3 -m gemline.cases BENCH` from the project root, as a signoff command bench. A case
that measures a parameter of the others runs first; the others then run all at once, one ngspice
process (one thread) each.
"""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches, ngspice
from .waveform import WaveformError

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# CASES: parameter changes against the deck's defaults
CASES = {
    "tone": {"rin": {"amp": "0", "probe": "1", "tstop": "0.3m"}, "hi": {}, "dc": {"vdc": "50m"}, "lo": {"amp": "2m", "rhi": "0"}},
    "startup": {"pd": {}, "ramp10u": {"pdhigh": "0", "tramp": "10u"},
                "ramp1m": {"pdhigh": "0", "tramp": "1m", "tstop": "1.3m", "tmax": "1u"}},
}

# MEASURED: a case whose figure sets a parameter of the cases after it (the electrodes start
# at the corner's own chopped equilibrium, from the input resistance that the probe case measures)
MEASURED = {"tone": {"rin": ("rin", benches.input_resistance)}}


class CaseError(Exception):
    pass


def deck_body(path, root):
    """The deck without its title and its leaf includes (the signoff netlist supplies the leaves),
    with the project's own includes read in and $ROOT replaced, as signoff does for a plain deck."""
    lines = _inlined(path, root).split("\n")[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def _inlined(path, root, parents=()):
    if path in parents:
        raise CaseError(f"{path} includes itself")
    text = path.read_text().replace("$ROOT", str(root))
    out = []
    for line in text.split("\n"):
        match = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
        if match and re.match(r"build/xschem/", match[1]):
            continue
        if match and not os.path.isabs(match[1]):
            near = path.parent / match[1]
            found = near if near.is_file() else root / match[1]
            if not found.is_file():
                raise CaseError(f"{path}: {match[1]} is missing")
            out.append(_inlined(found, root, (*parents, path)))
        else:
            out.append(line)
    return "\n".join(out)


def run_case(bench, case, changes, root, folder, timeout=1800):
    """One ngspice run of benches/BENCH.sp with the case's parameters, stopped after timeout seconds;
    its waveform goes to BENCH_CASE.txt. Returns the run's facts as printed lines."""
    work = folder / case
    work.mkdir(parents=True, exist_ok=True)
    body = deck_body(root / "benches" / f"{bench}.sp", root)
    vvp = root / "build/logic/chop_ctrl.vvp"
    if "d_cosim" in body or "chop_ctrl_logic" in body:
        if not vvp.is_file():
            raise CaseError(f"{vvp} is missing; run make logic")
        link = work / "cosim.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(vvp)
    overrides = "\n".join(f".param {name}={value}" for name, value in changes.items())
    deck = work / f"{bench}.sp"
    deck.write_text("\n".join([
        f"GEMLINE-CHOPPER {bench} bench, case {case}",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{Path(os.environ["PDK_ROOT"]) / KIT_CELLS}"',
        body.replace(str(vvp), "./cosim.vvp"),
        "* CASE",
        overrides,
        ".end", ""]))
    text = ngspice.run(deck, work / f"{bench}.log", timeout)
    waveform = work / f"{bench}.txt"
    if not waveform.is_file():
        raise CaseError(f"{waveform} was not written; see {work / f'{bench}.log'}")
    waveform.replace(folder / f"{bench}_{case}.txt")
    return [f"{name}_{case} = {value:g}" for name, value in ngspice.facts(text).items()]


def main(argv):
    if len(argv) != 2 or argv[1] not in CASES:
        print(f"usage: python3 -m gemline.cases {{{','.join(CASES)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"{name} is not set", file=sys.stderr)
            return 2
    root, folder = Path.cwd(), Path(os.environ["SIGNOFF_DIR"])
    try:
        measured, facts = {}, []
        first = [case for case in CASES[bench] if case in MEASURED.get(bench, {})]
        for case in first:
            facts += run_case(bench, case, CASES[bench][case], root, folder)
            name, measure = MEASURED[bench][case]
            measured[name] = f"{measure(folder):.6g}"
        rest = [case for case in CASES[bench] if case not in first]
        with ThreadPoolExecutor(max_workers=len(rest)) as pool:
            runs = [pool.submit(run_case, bench, case, {**CASES[bench][case], **measured}, root, folder) for case in rest]
        for run in runs:
            facts += run.result()
        lines = benches.BENCHES[bench](folder) + facts
    except (CaseError, ngspice.NgspiceError, WaveformError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
