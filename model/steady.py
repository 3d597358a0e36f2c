import math
import subprocess
import sys
from pathlib import Path

from model.measure import MeasureError, load_info

CORNERS = ("tt", "slow_cold", "fast_hot")
SIGNOFF_RUN = Path("build/signoff/hazir/spec/conv")
OUT = Path("build/steady")
CASE = "rload_10000.0_vin_pp_1.2"
T_RUN = 400e-6

# Largest difference between the long run and the signed-off run
TOLERANCE = {"vout": (1e3, 5.0, "mV"), "pce_pct": (1.0, 1.0, "points"), "i_lim_ua": (1.0, 2.0, "uA")}


def read_figures(path, names=tuple(TOLERANCE)) -> dict[str, float]:
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    # Figures that are not compared may read failed or anything else, so only the named lines are parsed.
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name, equals, value = (field.strip() for field in line.partition("="))
        fields = name.split()
        if not fields or fields[0] not in names:
            continue
        name = fields[0]
        if len(fields) > 1 or not equals:
            raise MeasureError(f"{path}:{number}: {name} is not read as 'name = value': {line[:60]!r}")
        if name in figures:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        if value == "failed":
            raise MeasureError(f"{path}:{number}: {name} failed")
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} reads {value!r}") from None
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{path}:{number}: {name} is not finite")

    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path}: missing {' '.join(missing)}")
    return figures


def compare(corner, signed, settled):
    rows, failed = [], False
    for name, (scale, limit, unit) in TOLERANCE.items():
        difference = scale * (settled[name] - signed[name])
        failed |= abs(difference) > limit
        rows.append(f"| {corner} | {name} | {signed[name]:.6g} | {settled[name]:.6g} | "
                    f"{difference:+.3g} {unit} | {limit:g} {unit} |")
    return rows, failed


def long_run(corner, drive):
    command = ["signoff", "sim", "signoff/hazir.toml", "conv", "--corner", corner,
               "--at", "vin_pp=1.2", "--at", "rload=10e3", "--at", f"drive_fixed={drive:.6g}",
               "--at", f"t_run={T_RUN:g}", "--out", str(OUT / corner)]
    log = open(OUT / f"{corner}.log", "w")
    return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        signed = {corner: read_figures(SIGNOFF_RUN / f"{corner}_{CASE}" / "post.log") for corner in CORNERS}
        drives = {corner: load_info(SIGNOFF_RUN / f"{corner}_{CASE}" / "conv.info", ["drive_a"])["drive_a"]
                  for corner in CORNERS}
    except MeasureError as error:
        print(f"steady: {error} (run `make signoff` first)", file=sys.stderr)
        return 2

    # The three corners run side by side, one ngspice thread each.
    runs = {corner: long_run(corner, drives[corner]) for corner in CORNERS}
    for run in runs.values():
        run.wait()

    rows, failed = [], False
    for corner in CORNERS:
        posts = sorted((OUT / corner / "spec" / "conv").glob(f"{corner}_drive_fixed_*/post.log"))
        try:
            if len(posts) != 1:
                raise MeasureError(f"{corner}: {len(posts)} long-run results in {OUT / corner}")
            settled = read_figures(posts[0])
        except MeasureError as error:
            print(f"steady: {error}", file=sys.stderr)
            return 1
        corner_rows, corner_failed = compare(corner, signed[corner], settled)
        rows += corner_rows
        failed |= corner_failed

    print(f"Drive of the signed-off 1.2 Vpp run held for {T_RUN * 1e6:g} us.\n")
    print("| Corner | Figure | 50 us run | Long run | Difference | Allowed |")
    print("|---|---|---|---|---|---|")
    print("\n".join(rows))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
