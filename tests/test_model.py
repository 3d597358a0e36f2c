import json

import numpy as np
import pytest
from scipy.optimize import brentq

from model.measure import MeasureError
from model.rectifier import bracketed_root, load, solve, stage

FREQ = 13.56e6
CC = 150e-12
DRIVE = np.round(np.arange(-1.2, 1.2001, 0.025), 6)
DROP = np.round(np.arange(-1.2, 0.7001, 0.025), 6)
LEVELS = [0.0, 0.5, 1.0, 1.5]
OUTPUT = np.round(np.arange(0, 2.0001, 0.01), 6)


def switch_table(conductance):
    """A plain conductance in the forward direction once the drive is positive, and no leakage."""
    u, x = np.meshgrid(DRIVE, DROP, indexing="ij")
    on = 0.5 * (1 + np.tanh(u / 0.025))
    return conductance * on * np.maximum(x, 0.0)


def ideal_output(conductance, peak, rload):
    """Three stages of a plain conductance: each adds peak cos(phi), where phi is the half angle of
    conduction, and stages 2 and 3 lose I / (2 f Cc) to their coupling capacitors."""
    def stage_current(phi):
        return conductance * peak / np.pi * (np.sin(phi) - phi * np.cos(phi))

    def mismatch(vout):
        current = vout / rload
        phi = brentq(lambda angle: stage_current(angle) - current, 1e-6, np.pi / 2)
        return 3 * peak * np.cos(phi) - 2 * current / (2 * FREQ * CC) - vout

    return brentq(mismatch, 1e-3, 3 * peak)


def characterisation(tmp_path, conductance=None, name="char.json"):
    conductance = conductance or {}
    switches = {}
    for k in (1, 2, 3):
        for key in ("pp", "pn", "np", "nn"):
            table = switch_table(conductance.get(f"s{k}_{key}", 0.1)).tolist()
            levels = 1 if (k == 1 or key[0] == "p") else len(LEVELS)
            switches[f"s{k}_{key}"] = [table] * levels
    data = {
        "drive": DRIVE.tolist(), "drop": DROP.tolist(), "lo_levels": LEVELS, "switches": switches,
        "coupling": {"2": {"cc_f": CC, "input_load_f": 0.0}, "3": {"cc_f": CC, "input_load_f": 0.0}},
        "bottom_plate_f": 0.0, "output_level": OUTPUT.tolist(),
        "limiter_a": [0.0] * OUTPUT.size, "monitor_a": [0.0] * OUTPUT.size, "freq": FREQ,
    }
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


# KNOWN ANSWER

def test_plain_conductance_stage_matches_the_peak_detector(tmp_path):
    char = load(characterisation(tmp_path))
    peak = 0.6
    for hi in (0.45, 0.5, 0.55, 0.58):
        phi = np.arccos(hi / peak)
        expected = 0.1 * peak / np.pi * (np.sin(phi) - phi * np.cos(phi))
        assert stage(char, 1, peak, 0.0, hi).current == pytest.approx(expected, rel=0.05)


def test_ideal_switches_give_three_peaks_less_the_droop(tmp_path):
    keys = [f"s{k}_{key}" for k in (1, 2, 3) for key in ("pp", "pn", "np", "nn")]
    char = load(characterisation(tmp_path, {key: 0.3 for key in keys}))
    result = solve(char, 1.2, 10e3)
    current = result.vout / 10e3
    ideal = 3 * 0.6 - 2 * current / (2 * FREQ * CC)

    # 3.3 Ohm switches come within a few conduction drops of three differential peaks less the
    # droop of stages 2 and 3. Each stage's own peak-detector drop, added to the droop taken in
    # full, bounds it from below.
    assert result.vout == pytest.approx(ideal, abs=0.025)
    assert ideal_output(0.3, 0.6, 10e3) < result.vout < ideal


def test_ideal_pump_converts_without_loss(tmp_path):
    result = solve(load(characterisation(tmp_path, {})), 1.2, 10e3)
    # 10 Ohm switches still drop a little, so the efficiency is high but under 100%.
    assert 90 < result.pce_pct <= 100.5


def test_lighter_load_gives_more_output(tmp_path):
    char = load(characterisation(tmp_path))
    assert solve(char, 1.2, 50e3).vout > solve(char, 1.2, 5e3).vout


# UNEQUAL SWITCHES, BOTH ORDERS

@pytest.mark.parametrize("stage", [1, 2, 3])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_weak_switch_on_either_input_costs_the_same(tmp_path, stage, kind):
    first = solve(load(characterisation(tmp_path, {f"s{stage}_{kind}p": 0.002}, "a.json")), 1.2, 10e3)
    second = solve(load(characterisation(tmp_path, {f"s{stage}_{kind}n": 0.002}, "b.json")), 1.2, 10e3)
    nominal = solve(load(characterisation(tmp_path, {}, "c.json")), 1.2, 10e3)
    assert first.vout < nominal.vout - 0.002
    assert first.vout == pytest.approx(second.vout, abs=2e-3)


def test_dead_switch_lowers_the_output(tmp_path):
    nominal = solve(load(characterisation(tmp_path, {}, "c.json")), 1.2, 10e3)
    dead = solve(load(characterisation(tmp_path, {"s2_pp": 1e-9}, "d.json")), 1.2, 10e3)

    # Stage 2 then passes one pulse a cycle instead of two, so it alone drops more
    assert dead.vout < nominal.vout - 0.02
    assert dead.levels[1] - dead.levels[0] < nominal.levels[1] - nominal.levels[0] - 0.02


# FILES

def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(MeasureError, match="no characterisation"):
        load(tmp_path / "absent.json")


def test_garbled_characterisation_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"drive": [0, 1], "drop": ')
    with pytest.raises(MeasureError, match="unreadable"):
        load(path)


def test_characterisation_without_a_switch_fails(tmp_path):
    path = characterisation(tmp_path)
    data = json.loads(path.read_text())
    del data["switches"]["s2_pn"]
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError, match="garbled"):
        load(path)


def test_table_of_the_wrong_shape_fails(tmp_path):
    path = characterisation(tmp_path)
    data = json.loads(path.read_text())
    data["switches"]["s1_pp"] = [[[0.0, 1.0]]]
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError, match="shape"):
        load(path)


def test_non_finite_current_fails(tmp_path):
    path = characterisation(tmp_path)
    data = json.loads(path.read_text())
    data["switches"]["s1_pp"][0][10][10] = float("nan")
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError, match="non-finite"):
        load(path)


def test_bad_conditions_fail(tmp_path):
    char = load(characterisation(tmp_path))
    with pytest.raises(MeasureError):
        solve(char, 0.0, 10e3)
    with pytest.raises(MeasureError):
        solve(char, 1.2, -1.0)


def test_bracketed_root_never_asks_its_ends_again():
    asked = []

    def f(x):
        asked.append(x)
        return 1.0 - x

    root = bracketed_root(f, 0.0, 3.0, 1.0, -2.0, xtol=1e-9)
    assert abs(root - 1.0) < 1e-8
    assert 0.0 not in asked and 3.0 not in asked


def test_bracketed_root_fails_after_its_step_count():
    with pytest.raises(MeasureError, match="after 3 steps"):
        bracketed_root(lambda x: 1.0 - x, 0.0, 3.0, 1.0, -2.0, xtol=1e-12, runs=3)
