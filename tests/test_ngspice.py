import pytest

from gemline import ngspice

ANALYSIS = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


def test_transient_fallback_after_failed_stepping_is_an_error():
    text = ANALYSIS + ("Note: Starting source stepping\nWarning: source stepping failed\n"
                       "Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(ngspice.NgspiceError, match="fell back on a transient"):
        ngspice.check(text)


def test_fallback_after_failed_gmin_stepping_alone_is_an_error():
    text = ANALYSIS + "Warning: True gmin stepping failed\n\nNote: Transient op started\n"
    with pytest.raises(ngspice.NgspiceError, match="fell back"):
        ngspice.check(text)


def test_settling_transient_that_the_deck_asked_for_passes():
    text = ANALYSIS + "Note: Transient op started\nNote: Transient op finished successfully\n"
    ngspice.check(text)


def test_converged_source_stepping_passes():
    text = ANALYSIS + "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
    ngspice.check(text)


@pytest.mark.parametrize("line", ["Error: Transient op failed, timestep too small",
                                  "Error: The operating point could not be simulated successfully."])
def test_failed_settling_is_an_error(line):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.check(ANALYSIS + "Note: Transient op started\n" + line + "\n")


def test_output_without_an_analysis_fails():
    with pytest.raises(ngspice.NgspiceError, match="no analysis"):
        ngspice.check("Circuit: pm bench\n")


# COMMAND-BENCH DECK
def test_compose_keeps_only_leaves_that_the_cells_lack(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(".subckt core a b\n.ends core\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "electrode.spice").write_text("* electrode\n")
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    (tmp_path / "build" / "xschem" / "fb1.spice").write_text(".subckt fb1 a\n.ends fb1\n")
    source = tmp_path / "benches" / "deck.sp"
    source.write_text("title\n.include build/xschem/core.spice\n.include build/xschem/fb1.spice\n"
                      ".include benches/electrode.spice\n.param settle=0\nr1 a 0 1k\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    lines = ngspice.compose(source, tmp_path, {"settle": 1}, "new title").split("\n")
    assert lines[0] == "new title"
    assert not any("core.spice" in line for line in lines)
    assert f'.include "{tmp_path / "build/xschem/fb1.spice"}"' in lines
    assert f'.include "{tmp_path / "benches/electrode.spice"}"' in lines
    # the override follows the deck's default, and one .end closes the deck
    assert lines.index(".param settle=1") > lines.index(".param settle=0")
    assert [line for line in lines if line == ".end"] == [".end"] and lines[-2] == ".end"


def test_compose_fails_on_a_missing_include(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    source = tmp_path / "deck.sp"
    source.write_text("title\n.include build/xschem/ota2.spice\n.end\n")
    with pytest.raises(ngspice.NgspiceError, match="ota2.spice is missing"):
        ngspice.compose(source, tmp_path, {}, "title")
