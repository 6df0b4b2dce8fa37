from pathlib import Path

import make_cases

CASES = Path(__file__).resolve().parent / "cases"


def test_cases_match_generator(tmp_path):
    make_cases.write_cases(tmp_path)
    assert sorted(path.name for path in CASES.iterdir()) == sorted(make_cases.CASE_FILES)
    for name in make_cases.CASE_FILES:
        assert (CASES / name).read_bytes() == (tmp_path / name).read_bytes(), name


def test_cases_small_and_marked():
    for path in CASES.iterdir():
        assert path.stat().st_size < 100_000, path.name
        assert path.read_text().splitlines()[0] == make_cases.FIRST_LINE, path.name
