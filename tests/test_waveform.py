from pathlib import Path

import numpy as np
import pytest

from gemline import WaveformError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"

# HEADER AS NGSPICE-45 WRITES IT
# set wr_singlescale, set wr_vecnames, wrdata out.txt v(outp) v(inp,inn) v(inp)-v(inn)
NGSPICE_HEADER = " time            v(outp)         v(inp,inn)      v(inp)-v(inn)  \n"


def rows(count, width, step=1e-6):
    """Rows in wrdata layout: time and width - 1 ramps."""
    return "".join(
        "".join(f"{value: .8e} " for value in [i * step] + [i * 1e-3] * (width - 1)) + "\n"
        for i in range(count)
    )


def fails(path, fault):
    """read_wrdata must raise WaveformError naming the file and the fault."""
    with pytest.raises(WaveformError) as caught:
        read_wrdata(path)
    message = str(caught.value)
    assert str(path) in message
    assert fault in message.lower()


# GOOD FILES
def test_reads_columns_by_name():
    wave = read_wrdata(CASES / "tone.txt")
    assert wave.names == ("time", "v(inp,inn)", "v(outp,outn)")
    assert len(wave.time) == 1401
    assert wave.step == pytest.approx(1e-6, rel=1e-9)
    assert wave.column("V(OUTP,OUTN)") is not wave.column("v(inp,inn)")
    np.testing.assert_array_equal(wave.column("V(OUTP,OUTN)"), wave.column("v(outp,outn)"))


def test_reads_ngspice_layout(tmp_path):
    path = tmp_path / "ngspice.txt"
    path.write_text(NGSPICE_HEADER + rows(20, 4))
    wave = read_wrdata(path)
    assert wave.names == ("time", "v(outp)", "v(inp,inn)", "v(inp)-v(inn)")
    assert wave.column("v(inp)-v(inn)")[19] == pytest.approx(19e-3)


# FAULTS
def test_missing_file(tmp_path):
    fails(tmp_path / "nosuch.txt", "no such file")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    fails(path, "empty file")


def test_truncated_file():
    fails(CASES / "fault_truncated.txt", "truncated")


def test_nan():
    fails(CASES / "fault_nan.txt", "line 123, column v(b): 'nan' is nan or inf")


def test_inf(tmp_path):
    path = tmp_path / "inf.txt"
    path.write_text(NGSPICE_HEADER + rows(20, 4).replace(" 1.00000000e-02 ", " inf ", 1))
    fails(path, "nan or inf")


def test_not_a_number(tmp_path):
    path = tmp_path / "word.txt"
    path.write_text(NGSPICE_HEADER + rows(20, 4).replace(" 1.00000000e-02 ", " abc ", 1))
    fails(path, "'abc' is not a number")


def test_missing_column():
    wave = read_wrdata(CASES / "tone.txt")
    with pytest.raises(WaveformError) as caught:
        wave.column("v(nosuch)")
    assert "tone.txt" in str(caught.value)
    assert "missing column 'v(nosuch)'" in str(caught.value)


def test_uneven_time_base():
    fails(CASES / "fault_uneven.txt", "not uniform")


def test_short_record():
    fails(CASES / "fault_short.txt", "too short")


def test_name_with_spaces(tmp_path):
    path = tmp_path / "spaces.txt"
    path.write_text(" time            (v(a) - v(b))\n" + rows(20, 2))
    fails(path, "line 2 has 2 columns, the header names 4")


def test_first_column_not_time(tmp_path):
    path = tmp_path / "notime.txt"
    path.write_text(" v(a)            v(b)\n" + rows(20, 2))
    fails(path, "not time")


def test_not_single_scale(tmp_path):
    path = tmp_path / "scales.txt"
    path.write_text(" time            v(a)            time            v(b)\n" + rows(20, 4))
    fails(path, "'time' repeats")


def test_two_plots_in_one_file(tmp_path):
    path = tmp_path / "plots.txt"
    path.write_text(NGSPICE_HEADER + rows(20, 4) + "\n" + rows(20, 4))
    fails(path, "time does not increase at line 23")
