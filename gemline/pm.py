"""Loop gains and phase margins of both OTA loops in each configuration of benches/pm.sp.

Run as `python3 -m gemline.pm` from the project root, as a signoff command bench, or as
`python3 -m gemline.pm --stage1` for the configurations of stage 1's loops alone (the core's
row). Each configuration runs in its own ngspice process, all at once: the operating point of one
configuration, reached in the same process by switching a control in a transient, did not converge.
"""

import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice
from .waveform import read_ac

MODES = ("normal", "settle")
RANGES = ("hi", "lo")
# deck parameters of each configuration: "stage1" holds stage 2 in settle mode while stage 1 runs
# normally, as between the falls of settle1 and settle2 after a reset
CONFIGURATIONS = {("normal", "hi"): {"settle1": 0, "settle2": 0, "rhi": 1},
                  ("normal", "lo"): {"settle1": 0, "settle2": 0, "rhi": 0},
                  ("settle", "hi"): {"settle1": 1, "settle2": 1, "rhi": 1},
                  ("settle", "lo"): {"settle1": 1, "settle2": 1, "rhi": 0},
                  ("stage1", "hi"): {"settle1": 0, "settle2": 1, "rhi": 1},
                  ("stage1", "lo"): {"settle1": 0, "settle2": 1, "rhi": 0}}
# configuration that measures each stage's loops in each mode. Stage 1's normal loops come with
# stage 2 in settle mode: the lpf isolates stage 2 from stage 1's loop at its crossover, and the
# dc operating point of stage 2 in normal mode does not always converge (Design failures,
# operating points); the fully normal configuration gives stage 1's check figures.
SOURCE = {1: {"normal": "stage1", "settle": "settle"}, 2: {"normal": "normal", "settle": "settle"}}
# operating-point figures that the deck prints for its configuration
OPERATING = ("op_in1_mv", "op_in2_mv", "op_cm1_mv", "op_cm2_mv", "drift_in1_mv", "drift_in2_mv")
# the deck's runs, one injection each: Middlebrook's voltage and current injections in antiphase
# at the OTA's output pins (dmv, dmi), and in phase between the drains on its output nodes and the
# rest of those nodes (cmv, cmi); stage 1's are runs 1 to 4, stage 2's runs 5 to 8
KINDS = ("dmv", "dmi", "cmv", "cmi")
RUNS = {stage: {kind: len(KINDS) * (stage - 1) + index + 1 for index, kind in enumerate(KINDS)} for stage in (1, 2)}
# each injection as the deck measures it in every run, and its amplitude in its own run: the
# differential voltage and current at the pins (1 V, 1 A), the common-mode voltage at the drains
# (the mean, 1 V on each side) and current (the sum, 0.5 A into each side)
INJECTION = {"dmv": ("dv", 1.0), "dmi": ("dj", 1.0), "cmv": ("cv", 1.0), "cmi": ("cj", 1.0)}
# an injection other than the run's own must be zero to this share of the amplitude: the swamped
# loops of an earlier deck, which drove two injections per run, came from such a second one
STRAY = 1e-6
# differential voltages and currents at the pins (vx, vo, ia, ii) and the input (vg); at the
# drains, common-mode voltages of the drivers' side and the rest of the node (xc, oc, the means)
# and the currents that each side sends into the break (ac, ic, the sums)
SIGNALS = ("vx", "vo", "vg", "ia", "ii", "xc", "oc", "ac", "ic") + tuple(name for name, _ in INJECTION.values())


class LoopError(Exception):
    """An ac record or a loop gain that gives no margin."""


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios at one break; LoopError where a
    ratio or the loop gain is not finite (a run that measured nothing at the break)."""
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        loop = (tv * ti - 1) / (tv + ti + 2)
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti)) and np.all(np.isfinite(loop))):
        raise LoopError("an injection ratio or the loop gain is not finite (a zero at the break?)")
    return loop


def differential_loop(voltage_run, current_run):
    """Tv = -vx/vo with the series voltage injected, Ti = ia/ii with the shunt current injected."""
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -voltage_run["vx"] / voltage_run["vo"]
        ti = current_run["ia"] / current_run["ii"]
    return middlebrook(tv, ti)


def common_mode_loop(voltage_run, current_run):
    """The same for the common mode at the drains on the output nodes, the sources driven in phase:
    Tv = -xc/oc from the mean voltages, Ti = ac/ic from the summed currents. Every common-mode
    loop of the OTA (CMFB, start-up pull-downs, the outer loops through its feedback network) ends
    at one of those drains and leaves the node through something else, so that none is left
    closed; the pins would leave the CMFB loop closed."""
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -voltage_run["xc"] / voltage_run["oc"]
        ti = current_run["ac"] / current_run["ic"]
    return middlebrook(tv, ti)


def check_injections(path, number, runs):
    """LoopError unless run number made its own injection at its amplitude and every other
    injection of either stage is zero; runs maps the stage to its signals in that run."""
    for stage in (1, 2):
        for kind, (name, amplitude) in INJECTION.items():
            wanted = amplitude if RUNS[stage][kind] == number else 0.0
            error = float(np.max(np.abs(runs[stage][name] - wanted)))
            if error > STRAY * amplitude:
                what = "its own injection is off" if wanted else "another injection is not zero"
                raise LoopError(f"{path}: {what}: {name}{stage} departs by {error:.3g} from {wanted:g}")


def open_loop_gain(voltage_run, current_run):
    """The OTA's gain with its load, A ZL/(ZL + Zo), from v(x) = A v(g) - Zo i(out) in both runs."""
    vx1, vg1, io1 = voltage_run["vx"], voltage_run["vg"], voltage_run["ia"]
    vx2, vg2, io2 = current_run["vx"], current_run["vg"], current_run["ia"]
    gain = (vx1 * io2 - vx2 * io1) / (vg1 * io2 - vg2 * io1)
    output = (gain * vg1 - vx1) / io1
    load = -vx2 / current_run["ii"]
    return gain * load / (load + output)


def _crossing(frequency, values, level, start=0):
    """Log-interpolated frequency where values first fall through level at or after index start."""
    for index in range(start, len(values) - 1):
        if values[index] >= level > values[index + 1]:
            share = (values[index] - level) / (values[index] - values[index + 1])
            return index, math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
    return None, None


def margin(frequency, loop):
    """Phase margin in degrees at the worst fall of |T| through 1, the first such frequency, the
    number of crossings of 0 dB and T at the first frequency; LoopError for positive feedback at
    low frequency or a loop gain that never falls through 1. The phase is unwrapped from the
    first frequency, and the margin is its distance from -180 or +180 deg, whichever is nearer: a
    loop that leads at its crossing (settle mode's can) is as far from -1 as one that lags by as
    much, and one unwrapped past -180 deg has a negative margin."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    t0_db, t0_deg = 20 * math.log10(magnitude[0]), float(phase[0])
    # below the pseudo-resistors' corner an AC-coupled loop may start under 0 dB at about +90 deg
    if abs(t0_deg) > 90:
        raise LoopError(f"positive feedback at {frequency[0]:g} Hz: T = {t0_db:.1f} dB at {t0_deg:.0f} deg")
    above = magnitude >= 1
    crossings = int(np.count_nonzero(above[1:] != above[:-1]))
    margins, first = [], None
    start = 0
    while True:
        index, crossing = _crossing(frequency, magnitude, 1.0, start)
        if index is None:
            break
        share = math.log(crossing / frequency[index]) / math.log(frequency[index + 1] / frequency[index])
        margins.append(180 - abs(phase[index] + share * (phase[index + 1] - phase[index])))
        first = crossing if first is None else first
        start = index + 1
    if not margins:
        raise LoopError(f"|T| never falls through 1 between {frequency[0]:g} and {frequency[-1]:g} Hz")
    return min(margins), first, crossings, t0_db


def bandwidth(frequency, gain):
    """A0 in dB at the first frequency, GBW = A0 x f(-3 dB) and the unity-gain frequency, in Hz."""
    decibels = 20 * np.log10(np.abs(gain))
    a0 = float(decibels[0])
    _, corner = _crossing(frequency, decibels, a0 - 10 * math.log10(2))
    _, unity = _crossing(frequency, decibels, 0.0)
    if corner is None or unity is None:
        raise LoopError("the open-loop gain has no -3 dB or unity-gain frequency in the sweep")
    return a0, 10 ** (a0 / 20) * corner, unity


def _read_configuration(folder, configuration, band):
    """The eight runs of one configuration, by stage: {(number, stage): signals}; LoopError if a
    file is missing or garbled."""
    runs, frequency = {}, None
    for number in range(1, len(KINDS) * len(RUNS) + 1):
        path = folder / f"pm_{configuration}_{band}_{number}.txt"
        if not path.is_file():
            raise LoopError(f"{path}: missing (the deck did not write it)")
        found, signals = read_ac(path, LoopError)
        if frequency is None:
            frequency = found
        elif len(found) != len(frequency) or not np.allclose(found, frequency):
            raise LoopError(f"{path}: another frequency sweep than the other runs")
        for stage in (1, 2):
            wanted = {f"{name}{stage}" for name in SIGNALS}
            if not wanted <= set(signals):
                raise LoopError(f"{path}: missing {' '.join(sorted(wanted - set(signals)))}")
            runs[number, stage] = {name: signals[f"{name}{stage}"] for name in SIGNALS}
        check_injections(path, number, {stage: runs[number, stage] for stage in (1, 2)})
    return frequency, runs


def figures(folder, failed=(), ran=tuple(CONFIGURATIONS)):
    """Every figure of the bench from the deck's files in folder, locked rows first.

    ran holds the (configuration, band) pairs that were run, and failed those whose deck gave no
    record: the loops of the others are left out, so that a row that needs one has no figure and
    fails. Returns the printed lines and the loops without a margin."""
    records, frequency = {}, None
    for configuration, band in ran:
        if (configuration, band) in failed:
            continue
        found, records[configuration, band] = _read_configuration(folder, configuration, band)
        if frequency is None:
            frequency = found
        elif len(found) != len(frequency) or not np.allclose(found, frequency):
            raise LoopError(f"pm_{configuration}_{band}: another frequency sweep than the other runs")

    def loops(stage, configuration, band):
        """The runs of one stage in one configuration, and the margin of each of its loops or the
        LoopError that leaves it without one."""
        run = {kind: records[configuration, band][number, stage] for kind, number in RUNS[stage].items()}
        found = {}
        for loop, (formula, voltage, current) in {f"ota{stage}": (differential_loop, "dmv", "dmi"),
                                                  f"cm{stage}": (common_mode_loop, "cmv", "cmi")}.items():
            try:
                found[loop] = margin(frequency, formula(run[voltage], run[current]))
            except LoopError as error:
                found[loop] = error
        return run, found

    values, unstable = {}, []
    # the rows' members: every differential and common-mode loop of each stage, mode and range
    members = {"ota1": [], "ota2_hi": [], "ota2_lo": [], "cm1": [], "cm2": []}
    for stage in (1, 2):
        for mode in MODES:
            for band in RANGES:
                members["ota1" if stage == 1 else f"ota2_{band}"].append(f"ota{stage}_{band}_{mode}")
                members[f"cm{stage}"].append(f"cm{stage}_{band}_{mode}")
                configuration = SOURCE[stage][mode]
                if (configuration, band) not in records:
                    continue
                run, found = loops(stage, configuration, band)
                for loop, value in found.items():
                    name = f"{loop}_{band}_{mode}"
                    if isinstance(value, LoopError):
                        unstable.append(f"{name}: {value}")
                    else:
                        values[name] = value
                if mode == "normal" and band == "hi":
                    values[f"ota{stage}_open"] = bandwidth(frequency, open_loop_gain(run["dmv"], run["dmi"]))
    # stage 1's normal loops again with stage 2 in normal mode too, where that configuration ran
    for band in RANGES:
        if ("normal", band) in records:
            for loop, value in loops(1, "normal", band)[1].items():
                if isinstance(value, LoopError):
                    unstable.append(f"{loop}_{band}_normal_check: {value}")
                else:
                    values[f"{loop}_{band}_normal_check"] = value

    lines = {}
    # a loop without a margin leaves its row without a figure, so that the row fails
    for row, names in members.items():
        if all(name in values for name in names):
            lines[f"{row}_deg"] = min(values[name][0] for name in names)
    for name, value in values.items():
        if name.endswith("_open"):
            stage = name[:4]
            lines[f"{stage}_a0_db"], gbw, unity = value
            lines[f"{stage}_gbw_mhz"], lines[f"{stage}_unity_mhz"] = gbw / 1e6, unity / 1e6
        else:
            phase, first, crossings, t0_db = value
            lines[f"{name}_deg"] = phase
            lines[f"{name}_fc_mhz"] = first / 1e6
            lines[f"{name}_crossings"] = crossings
            lines[f"{name}_t0_db"] = t0_db
    return [f"{name} = {value:.6g}" for name, value in lines.items()], unstable


def operating_point(text):
    """The operating-point figures of one configuration's log; LoopError if one is missing, or if
    the op lies more than ngspice.DRIFT_MV from the settled transient's state at either OTA input."""
    values = ngspice.printed(text, OPERATING, LoopError)
    ngspice.settled(values, ("drift_in1_mv", "drift_in2_mv"), LoopError)
    return values


# MOS terminals that the deck moves to the drivers' side of each output node, and the least count
# on each: the output PMOS, the second-stage NMOS and the start-up pull-down
OUTPUTS = ("a1p", "a1n", "a2p", "a2n")
LEAST_DRAINS = 3


def drains_moved(text):
    """How many MOS terminals the deck moved off each output node, from the deck's drains.txt (a
    file: the shell's output would interleave with ngspice's in the log); LoopError if a count is
    missing, short of LEAST_DRAINS, or not the same on both sides of an OTA, or the common-mode
    break would not hold every drain."""
    counts = {}
    for pin, value in ngspice.printed(text, [f"drains_moved_{pin}" for pin in OUTPUTS], LoopError).items():
        pin = pin.removeprefix("drains_moved_")
        if value != int(value):
            raise LoopError(f"drains_moved_{pin} = {value:g} is not a count")
        counts[pin] = int(value)
        if counts[pin] < LEAST_DRAINS:
            raise LoopError(f"the deck moved {counts[pin]} drains off {pin}, fewer than {LEAST_DRAINS}")
    for stage in ("1", "2"):
        if counts[f"a{stage}p"] != counts[f"a{stage}n"]:
            raise LoopError(f"the deck moved {counts[f'a{stage}p']} drains off a{stage}p and {counts[f'a{stage}n']} off a{stage}n")
    return {f"drains_moved_{pin}": count for pin, count in counts.items()}


def run_configuration(root, folder, mode, band):
    """benches/pm.sp in one configuration, in its own folder and ngspice process; its ac records
    go to folder as pm_MODE_RANGE_RUN.txt. Returns the printed lines of the configuration."""
    work = folder / f"{mode}_{band}"
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.glob("pm_*.txt"):
        stale.unlink()
    deck = work / "pm.sp"
    deck.write_text(ngspice.compose(root / "benches" / "pm.sp", root, CONFIGURATIONS[mode, band],
                                    f"GEMLINE-CHOPPER pm bench, {mode} mode, {band} range"))
    counts = work / "drains.txt"
    counts.unlink(missing_ok=True)
    text = ngspice.run(deck, work / "pm.log")
    for number in range(1, len(KINDS) * len(RUNS) + 1):
        record = work / f"pm_{number}.txt"
        if not record.is_file():
            raise LoopError(f"{record} was not written; see {work / 'pm.log'}")
        record.replace(folder / f"pm_{mode}_{band}_{number}.txt")
    lines = [f"{name.replace('_mv', '')}_{mode}_{band}_mv = {value:.6g}" for name, value in operating_point(text).items()]
    if not counts.is_file():
        raise LoopError(f"{counts} was not written; see {work / 'pm.log'}")
    lines += [f"{name}_{mode}_{band} = {value}" for name, value in drains_moved(counts.read_text()).items()]
    lines += [f"{name}_{mode}_{band} = {value:g}" for name, value in ngspice.facts(text).items()]
    return lines


def main(argv):
    if argv not in ([], ["--stage1"]):
        print("usage: python3 -m gemline.pm [--stage1]", file=sys.stderr)
        return 2
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"{name} is not set", file=sys.stderr)
            return 2
    root, folder = Path.cwd(), Path(os.environ["SIGNOFF_DIR"])
    ran = [pair for pair in CONFIGURATIONS if not argv or pair[0] in SOURCE[1].values()]
    printed, failed = [], {}
    # one ngspice process (one thread) per configuration, all at once
    with ThreadPoolExecutor(max_workers=len(ran)) as pool:
        runs = {pair: pool.submit(run_configuration, root, folder, *pair) for pair in ran}
    for pair, run in runs.items():
        try:
            printed += run.result()
        except (LoopError, ngspice.NgspiceError, subprocess.TimeoutExpired) as error:
            failed[pair] = error
    try:
        lines, unstable = figures(folder, failed, ran)
    except (LoopError, ngspice.NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + printed))
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    # a configuration that failed leaves the rows that need it without a figure, and says why
    for (configuration, band), error in failed.items():
        print(f"pm: no record of the {configuration} {band} configuration: {error}", file=sys.stderr)
    for text in unstable:
        print(f"pm: no phase margin, {text}", file=sys.stderr)
    return 1 if len(failed) == len(ran) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
