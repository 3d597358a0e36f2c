import subprocess
import sys
from pathlib import Path

import pytest

from model.measure import MeasureError
from model.steady import TOLERANCE, compare, read_figures

ROOT = Path(__file__).resolve().parents[1]
SIGNED = {"vout": 1.48687, "pce_pct": 72.7597, "i_lim_ua": 2.63387}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("steady_cases")
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_steady_cases.py"), str(folder)], check=True)
    return folder


# READER

def test_clean_post_log_gives_the_compared_figures(cases):
    assert read_figures(cases / "clean.log") == SIGNED


def test_failed_figure_that_is_not_compared_passes(cases):
    assert read_figures(cases / "settle_failed.log") == SIGNED


def test_garbled_figure_that_is_not_compared_passes(cases):
    assert read_figures(cases / "start_garbled.log") == SIGNED


def test_lines_without_a_compared_figure_are_skipped(cases):
    assert read_figures(cases / "with_notes.log") == SIGNED


@pytest.mark.parametrize("case, message", [
    ("vout_failed", "vout failed"),
    ("pce_failed", "pce_pct failed"),
    ("i_lim_failed", "i_lim_ua failed"),
    ("vout_garbled", "vout reads"),
    ("vout_infinite", "vout is not finite"),
    ("vout_missing", "missing vout"),
    ("i_lim_missing", "missing i_lim_ua"),
    ("vout_twice", "vout given twice"),
    ("vout_no_equals", "not read as"),
])
def test_compared_figure_that_cannot_be_read_fails(cases, case, message):
    with pytest.raises(MeasureError, match=message):
        read_figures(cases / f"{case}.log")


def test_missing_file_fails(cases):
    with pytest.raises(MeasureError, match="no such file"):
        read_figures(cases / "none.log")


# TOLERANCES

def shifted(name, steps):
    scale, limit, _ = TOLERANCE[name]
    return {**SIGNED, name: SIGNED[name] + steps * limit / scale}


def test_identical_runs_pass():
    rows, failed = compare("tt", SIGNED, SIGNED)
    assert not failed
    assert len(rows) == len(TOLERANCE)


@pytest.mark.parametrize("name", list(TOLERANCE))
@pytest.mark.parametrize("sign", [1, -1])
def test_difference_inside_the_tolerance_passes(name, sign):
    rows, failed = compare("tt", SIGNED, shifted(name, sign * 0.99))
    assert not failed


@pytest.mark.parametrize("name", list(TOLERANCE))
@pytest.mark.parametrize("sign", [1, -1])
def test_difference_just_outside_the_tolerance_fails(name, sign):
    rows, failed = compare("tt", SIGNED, shifted(name, sign * 1.01))
    assert failed
    row = next(row for row in rows if f"| {name} |" in row)
    assert row.startswith("| tt |")


def test_tolerances_are_5_mv_1_point_and_2_ua():
    assert TOLERANCE == {"vout": (1e3, 5.0, "mV"), "pce_pct": (1.0, 1.0, "points"), "i_lim_ua": (1.0, 2.0, "uA")}
