import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
FIGURES = ["lu_b_violations"] + [f"m{n}_wide{kind}_space_violations" for n in range(1, 6) for kind in ("", "10")] \
    + ["topmetal2_wide_space_violations"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_rule_cases.py"), str(folder)], check=True)
    return folder


def run(path, cell="top"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), cell], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = value
    return result.returncode, figures, result.stdout.splitlines()


# CLEAN LAYOUT

def test_clean_layout_passes(cases):
    code, figures, lines = run(cases / "clean.gds")
    assert code == 0
    assert lines[-1] == "RULES PASS"
    assert all(figures[name] == "0" for name in FIGURES)
    assert float(figures["lu_b_worst_um"]) == pytest.approx(12.0, abs=0.01)


# ONE VIOLATION A CASE

@pytest.mark.parametrize("case, figure", [
    ("lu_far", "lu_b_violations"),
    ("m1_space", "m1_wide_space_violations"),
    ("m3_space", "m3_wide_space_violations"),
    ("m2_wide10_space", "m2_wide10_space_violations"),
    ("topmetal2_space", "topmetal2_wide_space_violations"),
])
def test_violation_is_caught_by_its_figure(cases, case, figure):
    code, figures, lines = run(cases / f"{case}.gds")
    assert code == 1
    assert lines[-1].startswith("RULES FAIL")
    assert figures[figure] == "1"
    assert all(figures[name] == "0" for name in FIGURES if name != figure)


def test_far_end_of_a_long_n_plus_strip_sets_the_worst_reach(cases):
    code, figures, _ = run(cases / "lu_far.gds")
    assert float(figures["lu_b_worst_um"]) == pytest.approx(24.0, abs=0.01)


# BAD INPUT

def test_missing_file_fails(cases):
    code, figures, lines = run(cases / "missing.gds")
    assert code == 2
    assert not figures
    assert lines[-1] == "RULES ERROR"


def test_unreadable_file_fails(cases):
    code, figures, _ = run(cases / "unreadable.gds")
    assert code == 2
    assert not figures


def test_missing_cell_fails(cases):
    code, figures, _ = run(cases / "clean.gds", cell="nocell")
    assert code == 2
    assert not figures
