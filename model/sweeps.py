import csv
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from model.measure import MeasureError
from model.rectifier import load, solve

CORNERS = ("tt", "slow_cold", "fast_hot")
VIN_PP = (0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0)
RLOAD = (5e3, 10e3, 20e3, 50e3)
COLUMNS = ("corner", "vin_pp", "rload", "vout", "pce_pct", "ripple_mv")
OFF_GRID = ((0.8, 20e3), (1.6, 5e3), (2.0, 50e3), (0.6, 10e3), (0.8, 10e3), (0.6, 20e3))
# The model is held to the transistors within 4% or 20 mV of vout, whichever is larger.
TOLERANCE_REL, TOLERANCE_ABS = 0.04, 0.020
# Input accuracy the model is taken to have: its vout errors at the three corners at 1.2 Vpp are 0.5 to
# 0.75% of the input once referred to it (doc/notes/model-agreement.md).
INPUT_STEP = 0.01
RUN_NAME = re.compile(r"(?P<corner>.+)_rload_(?P<rload>[0-9.e+]+)_vin_pp_(?P<vin>[0-9.e+]+)$")


def characterisation(folder: Path, corner: str) -> Path:
    path = folder / "model" / "spec" / "model" / corner / "characterisation.json"
    if not path.is_file():
        raise MeasureError(f"{path}: missing; the model bench must run first")
    return path


def tolerance(vout):
    return max(TOLERANCE_REL * abs(vout), TOLERANCE_ABS)


def held(char, vin_pp, rload):
    """Whether a 1% change of input moves the model's vout by less than its tolerance there."""
    low, mid, high = (solve(char, vin_pp * f, rload).vout for f in (1 - INPUT_STEP, 1.0, 1 + INPUT_STEP))
    return 0.5 * abs(high - low) <= tolerance(mid)


def bound(char, rload):
    """Lowest input from which the model holds up to 2.0 Vpp: the grid read from the top down to the
    first point not held, then halved five times between it and the point above (6 mV)."""
    grid = sorted(VIN_PP, reverse=True)
    above = None
    for vin_pp in grid:
        try:
            ok = held(char, vin_pp, rload)
        except MeasureError:
            ok = False
        if not ok:
            break
        above = vin_pp
    else:
        return grid[-1]
    if above is None:
        raise MeasureError(f"the model does not hold at {grid[0]} Vpp into {rload:g} Ohm")
    low, high = vin_pp, above
    for _ in range(5):
        mid = 0.5 * (low + high)
        try:
            ok = held(char, mid, rload)
        except MeasureError:
            ok = False
        low, high = (low, mid) if ok else (mid, high)
    return high


def sweep_corner(args):
    path, corner = args
    char = load(path)
    rows, bounds = [], {}
    for rload in RLOAD:
        for vin_pp in VIN_PP:
            try:
                result = solve(char, vin_pp, rload)
            except MeasureError as error:
                print(f"sweeps: {corner}, {vin_pp} Vpp, {rload:g} Ohm: {error}", file=sys.stderr)
                rows.append((corner, vin_pp, rload, None, None, None))
                continue
            rows.append((corner, vin_pp, rload, result.vout, result.pce_pct, 1e3 * result.ripple_v))
        try:
            bounds[rload] = bound(char, rload)
        except MeasureError as error:
            print(f"sweeps: {corner}, {rload:g} Ohm: {error}", file=sys.stderr)
            bounds[rload] = None
    return rows, corner, bounds


def figures(path: Path) -> dict[str, float]:
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if not value:
            continue
        if value.strip() == "failed":
            values[name.strip()] = None   # a figure that conv found no value for, such as no start-up
            continue
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
    for name in ("vin_pp_meas", "vout", "pce_pct", "ripple_mv"):
        if values.get(name) is None:
            raise MeasureError(f"{path}: no figure {name}")
    return values


def transistor_points(folder: Path):
    points = []
    for post in sorted(folder.glob("offgrid-*/spec/conv/*/post.log")):
        if not post.read_text().strip():
            continue
        match = RUN_NAME.match(post.parent.name)
        if not match:
            raise MeasureError(f"{post.parent}: run folder not named by corner, rload and vin_pp")
        values = figures(post)
        points.append((match["corner"], float(match["vin"]), float(match["rload"]), values))
    return points


def bench_points(folder: Path):
    """The model bench's own transistor run at each corner, near 1.2 Vpp into 10 kOhm."""
    points = []
    for corner in CORNERS:
        log = folder / "model" / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise MeasureError(f"{log}: missing")
        values = {}
        for line in log.read_text().splitlines():
            name, _, value = line.partition(" = ")
            if name.startswith("xtor_") and value:
                values[name] = float(value)
        if not {"xtor_vout", "xtor_pce"} <= set(values):
            raise MeasureError(f"{log}: no transistor figures")
        points.append((corner, 1.2, 10e3, values["xtor_vout"], values["xtor_pce"], float("nan")))
    return points


def write_csv(path: Path, rows):
    with path.open("w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(COLUMNS)
        for row in rows:
            if any(value is None for value in row):
                continue
            writer.writerow([row[0]] + [f"{value:.6g}" for value in row[1:]])


def table(rows) -> str:
    lines = ["| Corner | Load | " + " | ".join(f"{v:.1f} Vpp" for v in VIN_PP) + " |",
             "|---|---|" + "---|" * len(VIN_PP)]
    for corner in CORNERS:
        for rload in RLOAD:
            cells = ["failed" if r[3] is None else f"{r[3]:.3f} V, {r[4]:.1f}%"
                     for r in rows if r[0] == corner and r[2] == rload]
            lines.append(f"| {corner} | {rload / 1e3:g} kOhm | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def simulate(folder: Path):
    """The model bench at every corner, then conv at the points off the CI grid.

    conv's own rows may miss at those points, so signoff's exit status is not used for them; a run
    that left no figures fails later, when its post.log is read."""
    corners = ",".join(CORNERS)
    folder.mkdir(parents=True, exist_ok=True)
    model = subprocess.run(["signoff", "sim", "-j", "3", "--out", str(folder / "model"), "signoff/hazir.toml",
                            "model", "--corner", corners])
    if model.returncode != 0:
        raise MeasureError("the model bench failed; see its output above")
    for vin_pp, rload in OFF_GRID:
        name = f"offgrid-{vin_pp:g}-{rload:g}"
        with (folder / f"{name}.txt").open("w") as log:
            subprocess.run(["signoff", "sim", "-j", "3", "--out", str(folder / name), "signoff/hazir.toml", "conv",
                            "--corner", corners, "--at", f"vin_pp={vin_pp:g}", "--at", f"rload={rload:g}"],
                           stdout=log, stderr=subprocess.STDOUT)


def main(argv) -> int:
    if len(argv) not in (3, 4) or (len(argv) == 4 and argv[3] != "--no-runs"):
        print("usage: python3 -m model.sweeps BUILD_FOLDER COMMIT [--no-runs]", file=sys.stderr)
        return 2
    folder, commit = Path(argv[1]), argv[2]
    try:
        if len(argv) == 3:
            simulate(folder)
        jobs = [(characterisation(folder, corner), corner) for corner in CORNERS]
        with ProcessPoolExecutor(max_workers=len(jobs)) as pool:
            results = list(pool.map(sweep_corner, jobs))
        rows = [row for result, _, _ in results for row in result]
        bounds = {corner: found for _, corner, found in results}
        points = transistor_points(folder)
        found = {(corner, vin_pp, rload) for corner, vin_pp, rload, _ in points}
        missing = [f"{c} {v:g} Vpp {r:g} Ohm" for c in CORNERS for v, r in OFF_GRID if (c, v, r) not in found]
        if missing:
            raise MeasureError(f"no conv figures for {', '.join(missing)}")
        checks = []
        for corner, vin_pp, rload, values in points:
            model = solve(load(characterisation(folder, corner)), values["vin_pp_meas"], rload)
            checks.append((corner, vin_pp, rload, values, model))
    except MeasureError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1

    write_csv(folder / "sweeps.csv", rows)
    write_csv(folder / "xtor.csv", bench_points(folder) + [(c, vin_pp, r, v["vout"], v["pce_pct"], v["ripple_mv"])
                                                           for c, vin_pp, r, v, _ in checks])

    lines = [f"<!-- Generated by `make sweeps` (model/sweeps.py) on commit {commit}. -->", "",
             "Model vout and PCE over input and load, extracted cascade, limiter and monitor included.", "",
             table(rows), "",
             "Input from which the model holds, up to 2.0 Vpp: below it a 1% change of input moves the model's "
             f"vout by more than its tolerance ({100 * TOLERANCE_REL:g}% or {1e3 * TOLERANCE_ABS:g} mV), "
             "which is the cliff where the switches start to conduct:", "",
             "| Corner | " + " | ".join(f"{r / 1e3:g} kOhm" for r in RLOAD) + " |", "|---|" + "---|" * len(RLOAD)]
    for corner in CORNERS:
        cells = ["failed" if bounds[corner][r] is None else f"{bounds[corner][r]:.3f} Vpp" for r in RLOAD]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "Model against the transistors off the CI grid (conv with its drive search; the model is taken "
              "at the amplitude that conv measured). A miss is an error over 4% and over 20 mV:", "",
              "| Corner | Point | Measured input | Transistors | Model | Error | PCE error | Held from | Verdict |",
              "|---|---|---|---|---|---|---|---|---|"]
    worst = 0.0
    misses = []
    for corner, vin_pp, rload, values, model in checks:
        error = model.vout - values["vout"]
        worst = max(worst, abs(error) / tolerance(values["vout"]))
        verdict = "met" if abs(error) <= tolerance(values["vout"]) else "miss"
        start = bounds[corner][rload]
        if verdict == "miss":
            misses.append(f"{corner} {vin_pp:g} Vpp {rload / 1e3:g} kOhm")
        lines.append(f"| {corner} | {vin_pp:g} Vpp, {rload / 1e3:g} kOhm | {values['vin_pp_meas']:.4f} Vpp | "
                     f"{values['vout']:.4f} V, {values['pce_pct']:.1f}% | {model.vout:.4f} V, "
                     f"{model.pce_pct:.1f}% | {1e3 * error:+.1f} mV, {100 * error / values['vout']:+.1f}% | "
                     f"{model.pce_pct - values['pce_pct']:+.1f} | "
                     f"{'failed' if start is None else f'{start:.3f} Vpp'} | {verdict} |")
    (folder / "sweeps.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"largest error off the grid: {worst:.2f} times its tolerance; misses: {', '.join(misses) or 'none'}")
    (folder / "commit.txt").write_text(commit + "\n")
    failed = sum(1 for row in rows if row[3] is None)
    failed += sum(1 for corner in CORNERS for r in RLOAD if bounds[corner][r] is None)
    if failed:
        print(f"sweeps: {failed} points of the grid found no steady state", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
