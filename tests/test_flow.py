import json

import pytest

from gemline import flow
from gemline.flow import FlowError

SLOW = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST = "sg13g2_stdcell_fast_1p32V_m40C.lib"

ROUTE_JSON = json.dumps({
    "detailedroute__route__drc_errors__iter:0": 4,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__antenna__violating__pins": 0,
})

DRT_REPORT = """violation type: Short
\tsrcs: net _12_ net _13_
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net _14_ net VSS
\tbbox = ( 30.1, 20.2 ) - ( 30.3, 20.4 ) on Layer Metal3
"""


def lyrdb(*items):
    """A KLayout report database with two rules and a marker of each rule in items."""
    markers = "".join(
        f"<item><tags/><category>'{rule}'</category><cell>chop_ctrl</cell><visited>false</visited>"
        f"<multiplicity>1</multiplicity><values><value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>"
        for rule in items)
    return f"""<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>design rules: sg13g2_minimal | layout cell: chop_ctrl</description>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space or notch = 0.18</description><categories/></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description><categories/></category>
 </categories>
 <cells><cell><name>chop_ctrl</name></cell></cells>
 <items>{markers}</items>
</report-database>
"""


def sta(liberty, setup="9998.9287", hold="0.2953", unannotated=0):
    """A report of flow/sta.tcl, paths left out."""
    return f"""liberty /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/{liberty}
Startpoint: release_sync$_DFF_PP0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: run$_DFF_PP0_ (rising edge-triggered flip-flop clocked by clk)
             {hold}   slack (MET)

worst slack max {setup}
worst slack min {hold}
Found {unannotated} unannotated drivers.
Found 0 partially unannotated drivers.
"""


def make_run(folder, route=ROUTE_JSON, drt="", drc=None, drc_log="Number of DRC errors: 0\n",
             slow=None, fast=None):
    """A run folder as flow/run.sh leaves it; None leaves a file out."""
    reports = folder / "reports" / flow.STAGE
    logs = folder / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {logs / "5_2_route.json": route, reports / "5_route_drc.rpt": drt,
             reports / "6_drc.lyrdb": lyrdb() if drc is None else drc, logs / "6_drc.log": drc_log,
             folder / "sta_slow.rpt": sta(SLOW) if slow is None else slow,
             folder / "sta_fast.rpt": sta(FAST, "9999.5547", "0.1244") if fast is None else fast}
    for path, text in files.items():
        if text is not False:
            path.write_text(text)
    return folder


def values(lines):
    return {name: value for name, _, value in (line.partition(" = ") for line in lines)}


# DETAILED ROUTE
def test_route_metrics():
    assert flow.route_metrics(ROUTE_JSON) == (0, 0, 0)


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 0",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0,
                "detailedroute__antenna__violating__pins": 0}),
    json.dumps({"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0,
                "detailedroute__antenna__violating__pins": 0}),
    json.dumps([0, 0, 0]),
])
def test_route_metrics_refuses(text):
    with pytest.raises(FlowError):
        flow.route_metrics(text)


def test_route_drc_report():
    assert flow.route_drc_report("") == 0
    assert flow.route_drc_report(DRT_REPORT) == 2


@pytest.mark.parametrize("text", ["Number of violations = 0\n", "\tsrcs: net _12_\n",
                                  "<html>not found</html>\n"])
def test_route_drc_report_refuses(text):
    with pytest.raises(FlowError):
        flow.route_drc_report(text)


# KLAYOUT DRC
def test_klayout_markers():
    assert flow.klayout_markers(lyrdb()) == {}
    markers = flow.klayout_markers(lyrdb("M1.j/k", "M1.b", "M1.b"))
    assert markers == {"M1.j/k": (1, "Global Metal1 density [%] = 35.0 .. 60.0"),
                       "M1.b": (2, "Min. Metal1 space or notch = 0.18")}
    assert flow.is_density("M1.j/k", markers["M1.j/k"][1])
    assert not flow.is_density("M1.b", markers["M1.b"][1])


@pytest.mark.parametrize("text", ["", "DRC not supported on this platform\n", lyrdb("M1.b")[:-40],
                                  "<report-database><categories/></report-database>"])
def test_klayout_markers_refuses(text):
    with pytest.raises(FlowError):
        flow.klayout_markers(text)


def test_klayout_log_count():
    assert flow.klayout_log_count("M1.b: 0\nNumber of DRC errors: 12\nRuntime in seconds: 2.4\n") == 12
    for text in ("", "Number of DRC errors: 1\nNumber of DRC errors: 2\n", "Number of DRC errors: x\n"):
        with pytest.raises(FlowError):
            flow.klayout_log_count(text)


# STATIC TIMING
def test_sta_report():
    assert flow.sta_report(sta(SLOW), SLOW) == (9998.9287, 0.2953)
    assert flow.sta_report(sta(FAST, hold="-0.0150"), FAST) == (9998.9287, -0.015)


@pytest.mark.parametrize("text", [
    "",
    sta(FAST),                                          # the other corner's Liberty
    sta(SLOW).replace("worst slack min 0.2953\n", ""),  # no hold slack
    sta(SLOW, hold="INF"),                              # no path timed
    sta(SLOW, setup="1e+30x"),
    sta(SLOW, unannotated=3),                           # parasitics incomplete
    sta(SLOW).replace("Found 0 partially unannotated drivers.\n", ""),
    sta(SLOW) + "worst slack max 1.0\n",
])
def test_sta_report_refuses(text):
    with pytest.raises(FlowError):
        flow.sta_report(text, SLOW)


# FIGURES OF A RUN
def test_figures_clean(tmp_path):
    lines, notes = flow.figures(make_run(tmp_path))
    assert notes == []
    assert values(lines) == {"violations": "0", "slack_ns": "0.1244", "route_drc": "0",
                             "antenna_nets": "0", "antenna_pins": "0", "klayout_drc": "0",
                             "klayout_density": "0", "setup_slow_ns": "9998.9287",
                             "hold_slow_ns": "0.2953", "setup_fast_ns": "9999.5547",
                             "hold_fast_ns": "0.1244"}


def test_figures_count_every_violation(tmp_path):
    route = json.dumps({"detailedroute__route__drc_errors": 2,
                        "detailedroute__antenna__violating__nets": 1,
                        "detailedroute__antenna__violating__pins": 2})
    run = make_run(tmp_path, route=route, drt=DRT_REPORT, drc=lyrdb("M1.j/k", "M1.b"),
                   drc_log="Number of DRC errors: 2\n", fast=sta(FAST, setup="-0.5", hold="0.1"))
    lines, notes = flow.figures(run)
    figures = values(lines)
    assert figures["violations"] == "5"
    assert figures["klayout_density"] == "1"
    assert figures["slack_ns"] == "-0.5000"
    assert len(notes) == 2


@pytest.mark.parametrize("change", [
    {"route": False},                                    # no route metrics
    {"drt": False},                                      # no router report
    {"drt": DRT_REPORT},                                 # report and metric disagree
    {"drc": False},                                      # no KLayout DRC
    {"drc_log": "Number of DRC errors: 1\n"},            # log and database disagree
    {"drc_log": False},
    {"slow": False},                                     # no timing at slow
    {"fast": "liberty x.lib\n"},                         # garbled timing at fast
])
def test_figures_refuse(tmp_path, change):
    with pytest.raises(FlowError):
        flow.figures(make_run(tmp_path, **change))


def test_main_read_fails_on_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "WORK", tmp_path / "none")
    assert flow.main(["flow", "--read"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "flow:" in err
