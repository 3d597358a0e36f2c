import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import conv_post, top_post
from model.measure import (MeasureError, Record, check_complete, crossing_time, cycle_average, input_power,
                           largest_difference, largest_excess, last_cycles, last_rise, load_info, load_record,
                           maximum, maximum_while_below, mean, minimum, output_power, pce, peak_to_peak,
                           settling_time, worst)

ROOT = Path(__file__).resolve().parents[1]
FREQ = 13.56e6
PERIOD = 1 / FREQ


def jittered_time(cycles, points_per_cycle, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, cycles * points_per_cycle)
    return np.concatenate(([0.0], np.cumsum(steps))) * cycles * PERIOD / steps.sum()


# SINE INTO A RESISTOR

def test_sine_into_resistor_gives_half_milliwatt():
    t = jittered_time(20, 400)
    v = 1.0 * np.sin(2 * np.pi * FREQ * t)
    i = v / 1e3
    window = (t[0], t[-1])

    assert input_power(t, [(v, i)], window) == pytest.approx(0.5e-3, rel=1e-3)
    assert peak_to_peak(t, v, window) == pytest.approx(2.0, rel=1e-3)
    assert mean(t, v, window) == pytest.approx(0.0, abs=1e-4)


def test_pce_of_known_powers():
    t = jittered_time(20, 400)
    phase = 2 * np.pi * FREQ * t
    rfp, rfn = 0.21 + 0.3 * np.sin(phase), 0.21 - 0.3 * np.sin(phase)
    current = 4e-3 * np.sin(phase - np.pi / 3)    # power factor 0.5
    vout = np.full_like(t, 1.2)
    iload = np.full_like(t, 250e-6)
    window = (t[0], t[-1])

    p_in = input_power(t, [(rfp, current), (rfn, -current)], window)
    p_out = output_power(t, vout, iload, window)

    assert p_in == pytest.approx(0.6e-3, rel=1e-3)
    assert p_out == pytest.approx(0.3e-3, rel=1e-9)
    assert pce(p_out, p_in) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("p_out, p_in", [
    (0.3e-3, -0.6e-3),    # both input currents reversed
    (-0.3e-3, 0.6e-3),    # load current reversed
    (0.3e-3, 0.0),
    (0.0, 0.6e-3),
    (0.3e-3, 1e-12),      # one input current reversed, the two halves cancel
])
def test_pce_refuses_reversed_sign(p_out, p_in):
    with pytest.raises(MeasureError):
        pce(p_out, p_in)


def test_one_reversed_input_current_is_caught():
    t = jittered_time(20, 400)
    phase = 2 * np.pi * FREQ * t
    rfp, rfn = 0.21 + 0.3 * np.sin(phase), 0.21 - 0.3 * np.sin(phase)
    current = 2e-3 * np.sin(phase)
    window = (t[0], t[-1])

    p_in = input_power(t, [(rfp, current), (rfn, current)], window)
    with pytest.raises(MeasureError):
        pce(0.3e-3, p_in)


# MEAN, WINDOW, EXTREMES

def test_mean_is_time_weighted():
    t = np.concatenate((np.linspace(0, 0.5, 900, endpoint=False), np.linspace(0.5, 1, 100)))
    v = t.copy()

    assert np.mean(v) < 0.3
    assert mean(t, v, (0, 1)) == pytest.approx(0.5, rel=1e-12)


def test_window_edges_are_interpolated():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 2.0])
    window = (0.25, 1.75)

    assert mean(t, v, window) == pytest.approx(1.0)
    assert maximum(t, v, window) == pytest.approx(1.75)
    assert minimum(t, v, window) == pytest.approx(0.25)
    assert peak_to_peak(t, v, window) == pytest.approx(1.5)
    assert maximum(t, v) == 2.0


def test_window_outside_record_fails():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        mean(t, t, (-0.5, 1.0))
    with pytest.raises(MeasureError):
        mean(t, t, (1.0, 2.5))


def test_last_cycles():
    t = np.linspace(0, 50 * PERIOD, 1001)

    start, end = last_cycles(t, FREQ, 20)
    assert (start * FREQ, end * FREQ) == pytest.approx((30, 50))
    start, end = last_cycles(t, FREQ, 20, before=20)
    assert (start * FREQ, end * FREQ) == pytest.approx((10, 30))
    start, end = last_cycles(t, FREQ, 20, before=30)
    assert start == pytest.approx(0.0, abs=1e-9 * PERIOD)
    with pytest.raises(MeasureError):
        last_cycles(t, FREQ, 20, before=31)


# CROSSING AND CONDITIONAL MAXIMUM

def test_crossing_time_interpolates_first_crossing():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 0.5, 1.5, 0.5, 1.5, 2.0])

    assert crossing_time(t, v, 1.1) == pytest.approx(1.6)
    assert crossing_time(t, v, 2.5) is None
    assert crossing_time(t, v, -1.0) == 0.0


def test_maximum_while_below_counts_the_crossing():
    reference = np.array([0.0, 0.8, 0.9, 1.2, 0.6])
    values = np.array([0.0, 0.02, 0.5, 1.1, 0.04])

    # falling edge between 1.2 and 0.6 crosses 0.85 at fraction 0.35/0.6
    falling = 1.1 + (0.35 / 0.6) * (0.04 - 1.1)
    assert maximum_while_below(values, reference, 0.85) == pytest.approx(max(0.26, falling))
    assert maximum_while_below(values[:3], reference[:3], 0.85) == pytest.approx(0.26)
    with pytest.raises(MeasureError):
        maximum_while_below(values, reference + 1.0, 0.85)


def test_last_rise_takes_the_last_upward_crossing():
    t = np.arange(7.0)
    reference = np.full_like(t, 1.0)
    values = np.array([0.0, 2.0, 0.0, 0.5, 1.5, 0.0, 3.0])

    assert last_rise(t, values, reference) == pytest.approx(5 + 1 / 3)
    assert last_rise(t[:5], values[:5], reference[:5]) == pytest.approx(3.5)
    assert last_rise(t[:6], values[:6], reference[:6]) is None
    assert last_rise(t[1:2], values[1:2], reference[1:2]) == 1.0


# SETTLING

def approach(tau, band, cycles=400, ripple=0.01):
    t = np.arange(cycles * 64 + 1) * PERIOD / 64
    v = 1 - np.exp(-t / tau) + ripple * np.sin(2 * np.pi * FREQ * t)

    # A one-cycle mean of 1 - exp(-t/tau) lies k exp(-t/tau) below 1, and the ripple averages out.
    k = tau / PERIOD * (np.exp(PERIOD / tau) - 1)
    return t, v, tau * np.log(k / band)


@pytest.mark.parametrize("tau, band", [(2e-6, 5e-3), (2e-6, 10e-3), (4e-6, 5e-3)])
def test_settling_time_of_an_exponential(tau, band):
    t, v, expected = approach(tau, band)
    assert settling_time(t, v, FREQ, 1.0, band) == pytest.approx(expected, abs=2 * PERIOD / 64)


def test_settling_time_none_while_still_moving():
    t, v, _ = approach(2e-6, 5e-3, cycles=40)
    assert settling_time(t, v, FREQ, 1.0, 5e-3) is None


def test_settling_time_sees_a_late_excursion():
    t, v, _ = approach(1e-6, 5e-3)
    v[(t > 20e-6) & (t < 21e-6)] += 0.05

    # The 50 mV step leaves the cycle mean once less than a tenth of the cycle holds it.
    assert settling_time(t, v, FREQ, 1.0, 5e-3) == pytest.approx(21e-6 + 0.9 * PERIOD, abs=2 * PERIOD / 64)


def test_cycle_average_of_a_ramp():
    t = np.arange(20 * 64 + 1) * PERIOD / 64
    grid, average = cycle_average(t, 3.0 * t / PERIOD, FREQ)
    assert np.allclose(average, 3.0 * (grid / PERIOD - 0.5 + 1 / 128))
    with pytest.raises(MeasureError):
        cycle_average(t[:32], t[:32], FREQ)


# WORST OF SEVERAL, BOTH ORDERS

def test_worst_both_orders():
    assert worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert worst({"a": 2.0, "b": 1.0}) == ("a", 2.0)
    assert worst({"a": -3.0, "b": -1.0}) == ("b", -1.0)
    with pytest.raises(MeasureError):
        worst({})


def test_largest_excess_both_orders():
    low = np.zeros(4)
    small = np.array([0.0, 0.1, -0.2, 0.05])
    large = np.array([0.0, -0.4, 0.3, 0.0])

    assert largest_excess({"x": (small, low), "y": (large, low)}) == ("y", pytest.approx(0.3))
    assert largest_excess({"x": (large, low), "y": (small, low)}) == ("x", pytest.approx(0.3))
    assert largest_excess({"x": (low - 0.2, low), "y": (low - 0.1, low)}) == ("y", pytest.approx(-0.1))


def test_largest_difference_both_orders():
    zero = np.zeros(3)
    positive = np.array([0.0, 0.5, 0.2])
    negative = np.array([0.0, -0.9, 0.1])

    assert largest_difference({"x": (positive, zero), "y": (negative, zero)}) == ("y", pytest.approx(0.9))
    assert largest_difference({"x": (negative, zero), "y": (positive, zero)}) == ("x", pytest.approx(0.9))
    assert largest_difference({"x": (zero, negative), "y": (zero, positive)}) == ("x", pytest.approx(0.9))


# COMPLETENESS

def test_truncated_waveform_fails():
    t = np.linspace(0, 50 * PERIOD, 2001)

    check_complete(t, 50 * PERIOD, FREQ)
    check_complete(t, 50.4 * PERIOD, FREQ)
    with pytest.raises(MeasureError):
        check_complete(t, 50.6 * PERIOD, FREQ)
    with pytest.raises(MeasureError):
        check_complete(t[:1560], 50 * PERIOD, FREQ)
    with pytest.raises(MeasureError):
        check_complete(t[:1560], 39 * PERIOD, FREQ)


# FILES

def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_load_record_reads_columns(tmp_path):
    path = tmp_path / "a.dat"
    write_table(path, ["time", "a", "b"], [[0, 1, 2], [1e-9, 3, 4], [2e-9, 5, 6]])

    record = load_record(path, ["time", "a", "b"])
    assert record.time == pytest.approx([0, 1e-9, 2e-9])
    assert record["b"] == pytest.approx([2, 4, 6])


@pytest.mark.parametrize("text", [
    "",
    "time a\n",
    "time a\n0 1\n1e-9 x\n",
    "time a\n0 1\n1e-9 2 3\n",
    "time a\n0 1 2\n1e-9 2 3\n",
    "time a\n0 1\n1e-9 nan\n",
    "time a\n0 1\n0 2\n",
    "time a\n1e-9 1\n0 2\n",
    "a time\n0 1\n1e-9 2\n",
    "time a a\n0 1 2\n1e-9 2 3\n",
    "time b\n0 1\n1e-9 2\n",
])
def test_load_record_refuses_garbled(tmp_path, text):
    path = tmp_path / "a.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        load_record(path, ["time", "a"])


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        load_record(tmp_path / "none.dat")
    with pytest.raises(MeasureError):
        load_info(tmp_path / "none.info")


@pytest.mark.parametrize("text", [
    "tstop 1e-6\n",
    "tstop 1e-6\nfreq\n",
    "tstop 1e-6\nfreq 13.56e6 Hz\n",
    "tstop 1e-6\nfreq abc\n",
    "tstop 1e-6\nfreq nan\n",
    "tstop 1e-6\nfreq 1\nfreq 2\n",
])
def test_load_info_refuses_garbled(tmp_path, text):
    path = tmp_path / "a.info"
    path.write_text(text)
    with pytest.raises(MeasureError):
        load_info(path, ["tstop", "freq"])


# SYNTHETIC CONV RUN

T_RAMP = 2e-6
SLOPE = 1e3 # V/s after the ramp
T_HANDOVER = 4e-6


def conv_run(level=1.25, cycles=80, well_offsets=None):
    t = np.arange(cycles * 64 + 1) * PERIOD / 64
    phase = 2 * np.pi * FREQ * t
    settled = t >= T_RAMP

    vout = level * np.minimum(t / T_RAMP, 1) + settled * (0.005 * np.sin(2 * phase) + SLOPE * (t - T_RAMP))
    vout_mean = level + SLOPE * ((cycles - 10) * PERIOD - T_RAMP)
    p_out = vout_mean ** 2 / 10e3
    current = 2 * p_out / 0.3 * np.sin(phase)    # PCE of 50 %

    signals = {
        "rfp": 0.21 + 0.3 * np.sin(phase), "rfn": 0.21 - 0.3 * np.sin(phase),
        "irfp": current, "irfn": -current,
        "vout": vout, "iload": vout / 10e3, "ilim": np.full_like(t, 2e-6),
        "pg": np.where(vout < 1.0, 0.03 * vout / 0.85, 0.98 * vout),
        "valid": vout * np.clip((t - T_HANDOVER) / 0.1e-6, 0, 1),
    }
    levels = {1: (0.0, 0.42), 2: (0.42, 0.84), 3: (0.84, vout)}
    swings = {1: 0.3, 2: 0.285, 3: 0.27}
    offsets = {(k, well): 0.02 for k in (1, 2, 3) for well in ("wp", "wn")}
    offsets[2, "wn"] = -0.05
    offsets.update(well_offsets or {})
    for k in (1, 2, 3):
        lo, hi = levels[k]
        centre = 0.21 if k == 1 else 0.63 if k == 2 else 1.05
        inp, inn = centre + swings[k] * np.sin(phase), centre - swings[k] * np.sin(phase)
        signals.update({
            f"s{k}_inp": inp, f"s{k}_inn": inn,
            f"s{k}_lo": np.full_like(t, lo), f"s{k}_hi": np.broadcast_to(hi, t.shape).copy(),
            f"s{k}_wp": np.maximum(inp, hi) + offsets[k, "wp"],
            f"s{k}_wn": np.maximum(inn, hi) + offsets[k, "wn"],
        })

    last_peak, first_trough = (cycles - 0.375) * PERIOD, (cycles - 19.625) * PERIOD
    expected = {
        "vin_pp_meas": 1.2,
        "vout": vout_mean,
        "pce_pct": 50.0,
        "t_start_us": 1e6 * T_RAMP * 1.1 / level,
        "ripple_mv": 10 + 1e3 * SLOPE * (last_peak - first_trough),
        "vout_peak": level + 0.005 + SLOPE * (last_peak - T_RAMP),
        "vout_drift_mv": 1e3 * SLOPE * 20 * PERIOD,
        "pg_low_max_v": 0.03,
        "pg_ratio": 0.98,
        "i_lim_ua": 2.0,
        "well_fwd_mv": 50.0,
        "stage3_amp_ratio": 0.9,
        "lv_gate_max_v": 1.32 - level * 0.25 * PERIOD / T_RAMP,
        "t_valid_us": 1e6 * (T_HANDOVER + 0.05e-6),
        "t_settle_us": 1e6 * slow_settling_time(t, vout, vout_mean, 5e-3),
    }
    info = {"tstop": cycles * PERIOD, "freq": FREQ, "vin_pp": 1.2}
    return t, signals, info, expected


def slow_settling_time(t, v, final, band):
    step = t[1] - t[0]
    span = int(round(PERIOD / step))
    for end in range(len(t) - 1, span - 1, -1):
        if abs(np.trapezoid(v[end - span:end + 1], dx=step) / PERIOD - final) > band:
            return t[end] + step
    return t[span]


def write_run(folder, t, signals, info):
    names = ["time"] + list(signals)
    write_table(folder / "conv.dat", names, np.column_stack([t] + list(signals.values())))
    (folder / "conv.info").write_text("".join(f"{name} {value:.10g}\n" for name, value in info.items()))


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = (field.strip() for field in line.split("="))
        figures[name] = value if value == "failed" else float(value)
    return figures


def tolerance(name, default):
    # The post script averages on its own grid, so settling agrees to two grid steps.
    return 2e6 * PERIOD / 64 if name == "t_settle_us" else default


def test_conv_figures_of_synthetic_run():
    t, signals, info, expected = conv_run()
    figures = conv_post.figures(Record(t, signals), info)

    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=tolerance(name, 1e-9)), name


@pytest.mark.parametrize("offsets, worst_mv", [
    ({(1, "wp"): -0.07, (3, "wn"): -0.03}, 70.0),
    ({(1, "wp"): -0.03, (3, "wn"): -0.07}, 70.0),
    ({(1, "wn"): 0.01, (2, "wn"): 0.04, (3, "wp"): -0.01}, 10.0),
    ({(1, "wn"): 0.01, (2, "wn"): -0.01, (3, "wp"): 0.04}, 10.0),
])
def test_conv_well_excess_both_orders(offsets, worst_mv):
    t, signals, info, _ = conv_run(well_offsets=offsets)
    assert conv_post.figures(Record(t, signals), info)["well_fwd_mv"] == pytest.approx(worst_mv)


@pytest.mark.parametrize("first, second", [("s1_lo", "s2_wn"), ("s2_wn", "s1_lo")])
def test_conv_gate_stress_both_orders(first, second):
    t, signals, info, _ = conv_run()
    signals[first][100] -= 2.0
    signals[second][200] -= 1.2
    stage = first[:2]
    expected = max(abs(signals[f"{stage}_{gate}"][100] - signals[first][100]) for gate in ("inp", "inn"))

    assert conv_post.figures(Record(t, signals), info)["lv_gate_max_v"] == pytest.approx(expected)


def flat_record(level):
    t = np.arange(10) * PERIOD
    names = [f"s{k}_{pin}" for k in (1, 2, 3) for pin in conv_post.STAGE_PINS]
    return Record(t, {name: np.full_like(t, level) for name in names})


@pytest.mark.parametrize("k", [1, 2, 3])
@pytest.mark.parametrize("terminal, well, other", [
    ("inp", "wp", "hi"), ("hi", "wp", "inp"), ("inn", "wn", "hi"), ("hi", "wn", "inn"),
])
def test_every_well_pair_is_watched(k, terminal, well, other):
    record = flat_record(0.0)
    record[f"s{k}_{well}"][5] = -0.1
    record[f"s{k}_{other}"][5] = -0.1

    assert largest_excess(conv_post.well_pairs(record)) == (f"s{k}_{terminal}-{well}", pytest.approx(0.1))


@pytest.mark.parametrize("k", [1, 2, 3])
@pytest.mark.parametrize("gate, terminal", [
    (gate, terminal) for gate in ("inp", "inn") for terminal in conv_post.STAGE_PINS if terminal != gate
])
def test_every_gate_pair_is_watched(k, gate, terminal):
    record = flat_record(0.5)
    record[f"s{k}_{gate}"][5] = 0.0
    record[f"s{k}_{terminal}"][5] = 1.0

    assert largest_difference(conv_post.gate_pairs(record))[1] == pytest.approx(1.0)


# POST SCRIPT, END TO END

def run_post(folder):
    return subprocess.run([sys.executable, "-m", "model.conv_post"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, timeout=60)


def test_conv_post_prints_figures(tmp_path):
    t, signals, info, expected = conv_run()
    write_run(tmp_path, t, signals, info)
    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=tolerance(name, 1e-6)), name


def test_conv_post_reports_failed_start(tmp_path):
    t, signals, info, expected = conv_run(level=1.0)
    write_run(tmp_path, t, signals, info)
    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["t_start_us"] == "failed"
    assert figures["vout"] == pytest.approx(expected["vout"], rel=1e-5)
    assert len(figures) == len(expected)


def test_conv_post_reversed_load_current_fails(tmp_path):
    t, signals, info, _ = conv_run()
    signals["iload"] = -signals["iload"]
    write_run(tmp_path, t, signals, info)
    result = run_post(tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "power" in result.stderr


def conv_main(folder, capsys):
    code = conv_post.main(str(folder))
    return code, capsys.readouterr()


@pytest.mark.parametrize("damage", [
    "no_dat", "no_info", "no_tstop", "non_numeric", "short_row", "missing_column", "time_reversed", "nan",
    "truncated_end", "too_few_cycles", "reversed_input_current",
])
def test_conv_post_fails_on_damaged_run(tmp_path, capsys, damage):
    t, signals, info, _ = conv_run(cycles=30 if damage == "too_few_cycles" else 80)
    if damage == "missing_column":
        del signals["s2_wn"]
    if damage == "reversed_input_current":
        signals["irfn"] = -signals["irfn"]
    if damage == "truncated_end":
        t, signals = t[:-64], {name: values[:-64] for name, values in signals.items()}
    write_run(tmp_path, t, signals, info)

    data = tmp_path / "conv.dat"
    lines = data.read_text().splitlines()
    if damage == "no_dat":
        data.unlink()
    if damage == "no_info":
        (tmp_path / "conv.info").unlink()
    if damage == "no_tstop":
        (tmp_path / "conv.info").write_text(f"freq {FREQ}\nvin_pp 1.2\n")
    if damage == "non_numeric":
        lines[500] = lines[500].replace(" ", " x", 1)
    if damage == "short_row":
        lines[500] = lines[500].rsplit(" ", 1)[0]
    if damage == "time_reversed":
        lines[500], lines[501] = lines[501], lines[500]
    if damage == "nan":
        lines[500] = lines[500].rsplit(" ", 1)[0] + " nan"
    if data.exists():
        data.write_text("\n".join(lines) + "\n")

    code, output = conv_main(tmp_path, capsys)
    assert code != 0
    assert output.out == ""
    assert output.err.startswith("conv_post:")


def test_conv_post_without_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.conv_post"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""


# TOP-LEVEL POST SCRIPT

SUPPLY_FIGURES = ("vin_pp_meas", "vout", "pce_pct", "t_start_us", "ripple_mv", "vout_peak", "vout_drift_mv",
                  "pg_low_max_v", "pg_ratio")


def write_top_run(folder, t, signals, info):
    names = ["time"] + conv_post.SUPPLY_COLUMNS[1:]
    write_table(folder / "top.dat", names, np.column_stack([t] + [signals[name] for name in names[1:]]))
    (folder / "top.info").write_text("".join(f"{name} {value:.10g}\n" for name, value in info.items()))


def test_top_post_prints_the_supply_figures(tmp_path, capsys):
    t, signals, info, expected = conv_run()
    write_top_run(tmp_path, t, signals, info)

    assert top_post.main(str(tmp_path)) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert tuple(figures) == SUPPLY_FIGURES
    for name in SUPPLY_FIGURES:
        assert figures[name] == pytest.approx(expected[name], rel=1e-5, abs=1e-6), name


@pytest.mark.parametrize("damage", ["no_dat", "missing_column"])
def test_top_post_fails_on_damaged_run(tmp_path, capsys, damage):
    t, signals, info, _ = conv_run()
    write_top_run(tmp_path, t, signals, info)
    data = tmp_path / "top.dat"
    if damage == "no_dat":
        data.unlink()
    else:
        lines = data.read_text().splitlines()
        lines[0] = lines[0].replace(" pg", " pgood")
        data.write_text("\n".join(lines) + "\n")

    assert top_post.main(str(tmp_path)) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("top_post:")
