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
