"""The stock OpenROAD flow of chop_ctrl as a bench: violations and slack at the slow and fast corners.

flow/run.sh runs OpenROAD-flow-scripts on the stock ihp-sg13g2 platform (synth to finish, then the
platform's KLayout DRC) into build/flow, then OpenSTA on the routed design with the kit's slow and
fast Liberty, the flow's extracted parasitics and a 5 % derate. This module reads the flow's own
reports:

    violations  the detailed router's final DRC count (its metric and its report, which must agree),
                the nets that fail the antenna check after routing, and every marker of the KLayout DRC
                (its report database and its log, which must agree)
    slack_ns    the worst of setup (recovery included) and hold (removal included) slack at slow and
                fast

A report that is missing or cannot be read stops the bench with a non-zero exit, never a zero.

    python3 -m gemline.flow           runs flow/run.sh, then prints the figures (a command bench)
    python3 -m gemline.flow --read    prints the figures of the run in build/flow
"""

import json
import math
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "chop_ctrl" / "base"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
# the whole flow took 149 s of CPU and 144 s of wall time on one core (signoff sim flow, tt, the
# 62.4 um die with flow/fill.json)
TIMEOUT_S = 1200


class FlowError(Exception):
    """A report of the flow that is missing or cannot be read."""


def _text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"{path}: cannot be read ({error.strerror})") from None


def _count(value, what):
    """A non-negative integer count from a metric."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{what}: {value!r} is not a count")
    return value


# DETAILED ROUTE
def route_metrics(text, source="5_2_route.json"):
    """(DRC count, antenna-violating nets, antenna-violating pins) after detailed routing, from the
    stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{source}: not a table of metrics")
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
            "detailedroute__antenna__violating__pins")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    return tuple(_count(metrics[key], f"{source}: {key}") for key in keys)


def route_drc_report(text, source="5_route_drc.rpt"):
    """Number of violations in the detailed router's final DRC report: a 'violation type:' line
    each, then indented lines (sources, comment, bounding box). An empty report has none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line[0].isspace() and count):
            raise FlowError(f"{source}, line {number}: not a violation record: {line[:60]!r}")
    return count


# KLAYOUT DRC
def klayout_markers(text, source="6_drc.lyrdb"):
    """Markers of a KLayout report database by rule, {rule: (count, description)}, for the rules
    with markers."""
    try:
        database = ET.fromstring(text)
    except ET.ParseError as error:
        raise FlowError(f"{source}: not a report database ({error})") from None
    if database.tag != "report-database" or database.find("categories") is None \
            or database.find("items") is None:
        raise FlowError(f"{source}: not a KLayout report database (no categories or items)")
    about = {}
    for category in database.iter("category"):
        name = category.findtext("name")
        if name:
            about[name] = (category.findtext("description") or "").strip()
    markers = {}
    for item in database.find("items").findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise FlowError(f"{source}: a marker with no rule")
        text = item.findtext("multiplicity")
        try:
            weight = int(text) if text is not None else 1
        except ValueError:
            raise FlowError(f"{source}: marker of {rule}: multiplicity {text!r}") from None
        count, _ = markers.get(rule, (0, ""))
        markers[rule] = (count + weight, about.get(rule, ""))
    return markers


def klayout_log_count(text, source="6_drc.log"):
    """The DRC count that the KLayout run's log gives at its end."""
    found = re.findall(r"^Number of DRC errors:\s*(\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{source}: {len(found)} 'Number of DRC errors' lines, not one")
    return int(found[0])


def is_density(rule, description):
    """A rule on the density of a layer over the whole layout or a window of it."""
    return bool(re.search(r"\b(density|coverage)\b", description, re.IGNORECASE))


# STATIC TIMING
def sta_report(text, liberty, source="sta report"):
    """(worst setup slack, worst hold slack) in ns of one OpenSTA report of flow/sta.tcl, made with
    the Liberty file named liberty and with every driver's parasitics annotated."""
    first = text.splitlines()[0] if text else ""
    if not first.startswith("liberty ") or Path(first.split(None, 1)[1].strip()).name != liberty:
        raise FlowError(f"{source}: not made with {liberty} (first line {first[:80]!r})")
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{source}: {len(found)} 'worst slack {kind}' lines, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{source}: worst slack {kind} {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"{source}: worst slack {kind} is {found[0]}: no path is timed")
        slacks[kind] = value
    for what in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\d+) {what} drivers\.\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{source}: no count of {what} drivers")
        if int(found[0]) != 0:
            raise FlowError(f"{source}: {found[0]} {what} drivers (the parasitics are incomplete)")
    return slacks["max"], slacks["min"]


# FIGURES
def figure(name, value, digits=4):
    """One 'name = number' line, a float with digits decimals."""
    if isinstance(value, int):
        return f"{name} = {value}"
    if not math.isfinite(value):
        raise FlowError(f"{name}: {value} is not a finite figure")
    return f"{name} = {value:.{digits}f}"


def figures(work=None):
    """The bench's figure lines, and the KLayout DRC's markers by rule, from the reports of the
    run in work (build/flow)."""
    work = Path(work) if work is not None else WORK
    reports, logs = work / "reports" / STAGE, work / "logs" / STAGE
    drc_route, antenna_nets, antenna_pins = route_metrics(
        _text(logs / "5_2_route.json"), "5_2_route.json")
    drc_report = route_drc_report(_text(reports / "5_route_drc.rpt"), "5_route_drc.rpt")
    if drc_report != drc_route:
        raise FlowError(f"the detailed router's metric gives {drc_route} violations and its "
                        f"report {drc_report}")
    markers = klayout_markers(_text(reports / "6_drc.lyrdb"), "6_drc.lyrdb")
    drc_klayout = sum(count for count, _ in markers.values())
    logged = klayout_log_count(_text(logs / "6_drc.log"), "6_drc.log")
    if logged != drc_klayout:
        raise FlowError(f"the KLayout DRC's log gives {logged} markers and its database "
                        f"{drc_klayout}")
    density = sum(count for rule, (count, about) in markers.items() if is_density(rule, about))

    lines = [figure("violations", drc_route + antenna_nets + drc_klayout),
             figure("route_drc", drc_route),
             figure("antenna_nets", antenna_nets),
             figure("antenna_pins", antenna_pins),
             figure("klayout_drc", drc_klayout),
             figure("klayout_density", density)]
    worst = []
    for corner, liberty in CORNERS.items():
        name = f"sta_{corner}.rpt"
        setup, hold = sta_report(_text(work / name), liberty, name)
        lines += [figure(f"setup_{corner}_ns", setup), figure(f"hold_{corner}_ns", hold)]
        worst += [setup, hold]
    lines.insert(1, figure("slack_ns", min(worst)))
    notes = [f"KLayout DRC {rule}: {count} ({about})" for rule, (count, about) in sorted(markers.items())]
    return lines, notes


def run():
    """flow/run.sh from the project's root; its wall and CPU seconds."""
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        # its own output goes to stderr: only figures go to stdout
        status = subprocess.run(["sh", str(ROOT / "flow" / "run.sh")], cwd=ROOT,
                                stdout=sys.stderr, timeout=TIMEOUT_S).returncode
    except subprocess.TimeoutExpired:
        raise FlowError(f"flow/run.sh took over {TIMEOUT_S} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        raise FlowError(f"flow/run.sh exited with {status}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return time.monotonic() - start, cpu


def main(argv):
    if argv[1:] not in ([], ["--read"]):
        print("\n".join(__doc__.strip().splitlines()[-2:]), file=sys.stderr)
        return 2
    try:
        spent = run() if not argv[1:] else None
        lines, notes = figures()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    if spent:
        lines += [figure("flow_wall_s", spent[0], 1), figure("flow_cpu_s", spent[1], 1)]
    # the rules' own words hold '=' signs: they go to stderr, away from the figures
    print("\n".join(notes), file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
