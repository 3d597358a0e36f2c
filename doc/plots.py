import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
BUILD = ROOT / "build"

SWEEPS = BUILD / "sweeps" / "sweeps.csv"
XTOR = BUILD / "sweeps" / "xtor.csv"
SWEEP_COLUMNS = ["corner", "vin_pp", "rload", "vout", "pce_pct", "ripple_mv"]
STARTUPS = {"1.2 Vpp": BUILD / "plots" / "conv12", "2.0 Vpp": BUILD / "plots" / "conv20"}
LIMIV = BUILD / "plots" / "limiv"
PGHYST = BUILD / "plots" / "pghyst"

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
LIMIV_STEPS = 130
PGHYST_END = 2e-3
NOMINAL_LOAD = 10e3
NOMINAL_INPUT = 1.2

# 800 by 500 pixels
FIGSIZE = (8, 5)
DPI = 100


class PlotError(Exception):
    pass


# READERS

def read_sweep(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing (make sweeps writes it)")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip().split(",") != SWEEP_COLUMNS:
        raise PlotError(f"{path} does not start with the header {','.join(SWEEP_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.strip().split(",")
        if len(fields) != len(SWEEP_COLUMNS):
            raise PlotError(f"{path} line {number} has {len(fields)} fields")
        try:
            rows.append((fields[0], *map(float, fields[1:])))
        except ValueError:
            raise PlotError(f"{path} line {number} holds a field that is not a number")
    if not rows:
        raise PlotError(f"{path} holds no points")
    return rows


def read_columns(path, names):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.loadtxt(path, skiprows=1, usecols=[header.index(name) for name in names], ndmin=2)
    except ValueError as error:
        raise PlotError(f"cannot read {path}: {error}")
    if len(data) < 2:
        raise PlotError(f"{path} holds fewer than two points")
    return {name: data[:, index] for index, name in enumerate(names)}


def run_file(folder, bench, corner, name):
    # signoff sim leaves one run folder per corner and parameter set under spec/BENCH/
    found = sorted((folder / "spec" / bench).glob(f"{corner}*/{name}"))
    if len(found) != 1:
        raise PlotError(f"expected one {name} under {folder}/spec/{bench}/{corner}*, found {len(found)}")
    return found[0]


def run_end(info):
    # conv.info holds "tstop 5E-05" among its lines
    if info.is_file():
        for line in info.read_text().splitlines():
            fields = line.split()
            if len(fields) == 2 and fields[0] == "tstop":
                return float(fields[1])
    raise PlotError(f"{info} gives no tstop")


def check_end(path, time, end):
    if time[-1] < 0.999 * end:
        raise PlotError(f"{path} ends at {time[-1]:.4g} s, before {end:.4g} s")


def select(rows, corner, fixed, value, swept):
    # (swept, vout, pce_pct) at one corner with the fixed column at value, in sweep order
    fixed_at = SWEEP_COLUMNS.index(fixed)
    swept_at = SWEEP_COLUMNS.index(swept)
    points = sorted((row[swept_at], row[3], row[4]) for row in rows
                    if row[0] == corner and np.isclose(row[fixed_at], value))
    return np.array(points).reshape(-1, 3)


# PLOTS

def sweep_commit():
    path = BUILD / "sweeps" / "commit.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing (make sweeps writes it)")
    return path.read_text().strip()


def plot_sweep(plt, name, fixed, value, swept, xlabel, title, scale=1.0):
    model = read_sweep(SWEEPS)
    title = f"{title}; make sweeps on {sweep_commit()}"
    xtor = read_sweep(XTOR)
    curves = {corner: select(model, corner, fixed, value, swept) for corner in CORNERS}
    points = {corner: select(xtor, corner, fixed, value, swept) for corner in CORNERS}
    if not any(len(curve) for curve in curves.values()):
        raise PlotError(f"{SWEEPS} has no points at {fixed} = {value:g}")

    figure, (vout_axis, pce_axis) = plt.subplots(1, 2, figsize=FIGSIZE, dpi=DPI)
    for corner in CORNERS:
        colour = COLOURS[corner]
        if len(curves[corner]):
            x = curves[corner][:, 0] * scale
            vout_axis.plot(x, curves[corner][:, 1], color=colour, label=f"{corner}, model")
            pce_axis.plot(x, curves[corner][:, 2], color=colour)
        if len(points[corner]):
            x = points[corner][:, 0] * scale
            vout_axis.plot(x, points[corner][:, 1], "o", color=colour, label=f"{corner}, transistors")
            pce_axis.plot(x, points[corner][:, 2], "o", color=colour)
    vout_axis.set_ylabel("vout (V)")
    pce_axis.set_ylabel("PCE (%)")
    for axis in (vout_axis, pce_axis):
        axis.set_xlabel(xlabel)
        axis.grid(True, alpha=0.3)
    vout_axis.legend(fontsize=8)
    figure.suptitle(title)
    save(plt, figure, name)


def plot_sweep_input(plt):
    plot_sweep(plt, "sweep_input.png", "rload", NOMINAL_LOAD, "vin_pp", "input amplitude (Vpp)",
               "Model, 10 kOhm || 1 nF")


def plot_sweep_load(plt):
    plot_sweep(plt, "sweep_load.png", "vin_pp", NOMINAL_INPUT, "rload", "load (kOhm)", "Model, 1.2 Vpp",
               scale=1e-3)


def plot_startup(plt):
    runs = {}
    for label, folder in STARTUPS.items():
        path = run_file(folder, "conv", "tt", "conv.dat")
        runs[label] = read_columns(path, ["time", "vout", "pg"])
        check_end(path, runs[label]["time"], run_end(path.parent / "conv.info"))
    figure, axes = plt.subplots(1, len(runs), figsize=FIGSIZE, dpi=DPI, sharey=True)
    for axis, (label, data) in zip(axes, runs.items()):
        axis.plot(data["time"] * 1e6, data["vout"], linewidth=0.6, label="vout")
        axis.plot(data["time"] * 1e6, data["pg"], linewidth=0.8, label="pg")
        axis.set_title(f"{label}, 10 kOhm || 1 nF, tt")
        axis.set_xlabel("time (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, loc="lower right")
    save(plt, figure, "startup.png")


def plot_limiter(plt):
    runs = {}
    for corner in CORNERS:
        path = run_file(LIMIV, "limiv", corner, "limiv.dat")
        runs[corner] = read_columns(path, ["vout", "i_lim"])
        if len(runs[corner]["i_lim"]) != LIMIV_STEPS:
            raise PlotError(f"{path} holds {len(runs[corner]['i_lim'])} steps, not {LIMIV_STEPS}")
        if np.any(runs[corner]["i_lim"] <= 0):
            raise PlotError(f"{path} has a limiter current of zero or below")

    figure, axis = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    for corner, data in runs.items():
        axis.semilogy(data["vout"], data["i_lim"] * 1e6, ".-", markersize=3, color=COLOURS[corner], label=corner)
    axis.set_xlim(1.0, 1.6)
    axis.set_xlabel("vout (V)")
    axis.set_ylabel("limiter current (uA)")
    axis.set_title("Limiter, stepped through 25 Ohm, 1 nF")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(plt, figure, "limiter_iv.png")


def plot_hysteresis(plt):
    path = run_file(PGHYST, "pghyst", "tt", "pghyst.dat")
    data = read_columns(path, ["time", "vout", "pg"])
    check_end(path, data["time"], PGHYST_END)
    # the triangle turns at 1 ms
    rising = data["time"] <= 1e-3
    figure, axis = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    axis.plot(data["vout"][rising], data["pg"][rising], label="vout rising")
    axis.plot(data["vout"][~rising], data["pg"][~rising], "--", label="vout falling")
    axis.set_xlim(0.8, 1.3)
    axis.set_xlabel("vout (V)")
    axis.set_ylabel("pg (V)")
    axis.set_title("Power-good monitor, 2 ms triangle of vout, 50 fF on pg, tt")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(plt, figure, "pg_hysteresis.png")


def save(plt, figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {DOC / name}")


PLOTS = [plot_startup, plot_limiter, plot_hysteresis, plot_sweep_input, plot_sweep_load]


def main():
    try:
        import matplotlib
    except ImportError:
        print("plots: matplotlib is not installed", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Every plot is tried, and any that cannot be made fails the run at the end.
    failed = []
    for plot in PLOTS:
        try:
            plot(plt)
        except PlotError as error:
            failed.append(f"{plot.__name__}: {error}")
    for line in failed:
        print(f"plots: failed {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
