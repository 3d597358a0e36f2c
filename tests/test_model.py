import json

import numpy as np
import pytest
from scipy.optimize import brentq

from model.measure import MeasureError
from model.rectifier import PHASES, bracketed_root, cycle_power, fixed_rails, load, periodic, solve, stage

FREQ = 13.56e6
CC = 150e-12
DRIVE = np.round(np.arange(-1.2, 1.2001, 0.025), 6)
DROP = np.round(np.arange(-1.2, 0.7001, 0.025), 6)
LEVELS = [0.0, 0.5, 1.0, 1.5]
OUTPUT = np.round(np.arange(0, 2.0001, 0.01), 6)
# A stiff source: a 1 uF tuning capacitor holds every harmonic of the terminals to milliohms.
STIFF_TANK = {"l": 1 / ((2 * np.pi * FREQ) ** 2 * 1e-6), "c": 1e-6, "r": 1e3}
# The benches' coil tank (benches/tank.inc)
COIL_TANK = {"l": 1e-6, "c": 132.5e-12, "r": 852.0}


def switch_table(conductance):
    """A plain conductance in the forward direction once the drive is positive, and no leakage."""
    u, x = np.meshgrid(DRIVE, DROP, indexing="ij")
    on = 0.5 * (1 + np.tanh(u / 0.025))
    return conductance * on * np.maximum(x, 0.0)


def channel_table(conductance):
    """A channel that conducts both ways once its drive passes 0.25 V, turning on over about 50 mV,
    with a 1 nS floor when off: smooth everywhere, as a transistor's table is."""
    u, x = np.meshgrid(DRIVE, DROP, indexing="ij")
    return (conductance * 0.5 * (1 + np.tanh((u - 0.25) / 0.05)) + 1e-9) * x


def cascade_like(tmp_path, name, conductance=None, **kwargs):
    """The whole-cycle fixture: 20 mS channels, 60 pF coupling, 8 pF rails, as the drawn cascade has."""
    path = characterisation(tmp_path, {f"s{k}_{key}": 0.02 for k in (1, 2, 3) for key in ("pp", "pn", "np", "nn")}
                            | (conductance or {}), name, channel_table, **{"rail_f": 8e-12, **kwargs})
    data = json.loads(path.read_text())
    for k in ("2", "3"):
        data["coupling"][k]["cc_f"] = 60e-12
    path.write_text(json.dumps(data))
    return load(path)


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


def characterisation(tmp_path, conductance=None, name="char.json", table=switch_table, tank=None,
                     rail_f=10e-9, bottom_f=0.5e-12):
    conductance = conductance or {}
    switches = {}
    for k in (1, 2, 3):
        for key in ("pp", "pn", "np", "nn"):
            values = table(conductance.get(f"s{k}_{key}", 0.1)).tolist()
            levels = 1 if (k == 1 or key[0] == "p") else len(LEVELS)
            switches[f"s{k}_{key}"] = [values] * levels
    data = {
        "drive": DRIVE.tolist(), "drop": DROP.tolist(), "lo_levels": LEVELS, "switches": switches,
        "coupling": {"2": {"cc_f": CC, "input_load_f": 0.2e-12}, "3": {"cc_f": CC, "input_load_f": 0.2e-12}},
        "bottom_plate_f": bottom_f, "rail_f": {"1": rail_f, "2": rail_f}, "tank": tank or STIFF_TANK,
        "output_level": OUTPUT.tolist(),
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
    """The first guess of the whole-cycle solve: rails held as DC levels, a sine drive."""
    keys = [f"s{k}_{key}" for k in (1, 2, 3) for key in ("pp", "pn", "np", "nn")]
    char = load(characterisation(tmp_path, {key: 0.3 for key in keys}))
    vout = fixed_rails(char, 0.6, 10e3)[7][0]
    current = vout / 10e3
    ideal = 3 * 0.6 - 2 * current / (2 * FREQ * CC)

    # 3.3 Ohm switches come within a few conduction drops of three differential peaks less the
    # droop of stages 2 and 3. Each stage's own peak-detector drop, added to the droop taken in
    # full, bounds it from below.
    assert vout == pytest.approx(ideal, abs=0.025)
    assert ideal_output(0.3, 0.6, 10e3) < vout < ideal


def test_lighter_load_gives_more_output(tmp_path):
    char = load(characterisation(tmp_path))
    assert fixed_rails(char, 0.6, 50e3)[7][0] > fixed_rails(char, 0.6, 5e3)[7][0]


# UNEQUAL SWITCHES, BOTH ORDERS

@pytest.mark.parametrize("stage", [1, 2, 3])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_weak_switch_on_either_input_costs_the_same(tmp_path, stage, kind):
    first = fixed_rails(load(characterisation(tmp_path, {f"s{stage}_{kind}p": 0.002}, "a.json")), 0.6, 10e3)
    second = fixed_rails(load(characterisation(tmp_path, {f"s{stage}_{kind}n": 0.002}, "b.json")), 0.6, 10e3)
    nominal = fixed_rails(load(characterisation(tmp_path, {}, "c.json")), 0.6, 10e3)
    assert first[7][0] < nominal[7][0] - 0.002
    assert first[7][0] == pytest.approx(second[7][0], abs=2e-3)


def test_dead_switch_lowers_the_output(tmp_path):
    nominal = fixed_rails(load(characterisation(tmp_path, {}, "c.json")), 0.6, 10e3)
    dead = fixed_rails(load(characterisation(tmp_path, {"s2_pp": 1e-9}, "d.json")), 0.6, 10e3)

    # Stage 2 then passes one pulse a cycle instead of two, so it alone drops more
    assert dead[7][0] < nominal[7][0] - 0.02
    assert dead[6][0] - dead[5][0] < nominal[6][0] - nominal[5][0] - 0.02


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


# THE WHOLE CYCLE ON ITS TANK

def test_stiff_source_keeps_a_sine_and_the_coil_tank_flattens_its_peaks(tmp_path):
    stiff = solve(cascade_like(tmp_path, "stiff.json"), 1.2, 10e3)
    coil = solve(cascade_like(tmp_path, "coil.json", tank=COIL_TANK), 1.2, 10e3)
    assert stiff.third_v < 1e-4
    assert stiff.fundamental_v == pytest.approx(0.6, abs=1e-4)
    # Peaks flattened by the rectifier's current: the fundamental stands above half the peak to peak
    assert coil.third_v > 1e-3
    assert coil.fundamental_v > 0.6 + 0.5 * coil.third_v


def test_bottom_plates_take_no_power(tmp_path):
    """The bottom plates' charge returns to the tank each cycle (finding G4)."""
    bare = solve(cascade_like(tmp_path, "bare.json"), 1.2, 10e3)
    plated = solve(cascade_like(tmp_path, "plated.json", bottom_f=5e-12), 1.2, 10e3)
    assert plated.pce_pct == pytest.approx(bare.pce_pct, abs=0.3)


def test_input_power_is_the_switch_loss_and_the_output(tmp_path):
    char = cascade_like(tmp_path, "loss.json", {"s2_pp": 0.01, "s3_nn": 0.01}, tank=COIL_TANK)
    wave = 0.6 * np.sin(2 * np.pi * np.arange(PHASES) / PHASES)
    nodes = periodic(char, wave, 10e3, fixed_rails(char, 0.6, 10e3))
    p_in, heat = cycle_power(char, wave, nodes)
    p_out = np.mean(nodes[7] ** 2) / 10e3
    assert p_in == pytest.approx(heat + p_out, rel=0.01)


def test_small_rail_capacitors_ripple_the_rails(tmp_path):
    wave = 0.6 * np.sin(2 * np.pi * np.arange(PHASES) / PHASES)
    ripple = []
    for rail_f in (10e-9, 5e-12):
        char = cascade_like(tmp_path, f"rail{rail_f:g}.json", rail_f=rail_f)
        ripple.append(np.ptp(periodic(char, wave, 10e3, fixed_rails(char, 0.6, 10e3))[5]))
    # Ripple falls as the rail capacitor grows: 2000 times the capacitance, far under a tenth of the ripple
    assert ripple[1] > 0.01
    assert ripple[0] < 0.1 * ripple[1]


def test_unsettled_waveform_stops_with_the_case(tmp_path):
    char = cascade_like(tmp_path, "unsettled.json", tank=COIL_TANK)
    with pytest.raises(MeasureError, match="1.2 Vpp into 1e[+]04 Ohm"):
        solve(char, 1.2, 10e3, runs=1, tolerance=1e-12)


def test_characterisation_without_the_tank_fails(tmp_path):
    path = characterisation(tmp_path)
    data = json.loads(path.read_text())
    del data["tank"]
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError, match="garbled"):
        load(path)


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
