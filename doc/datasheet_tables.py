import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

DATASHEET = Path(__file__).resolve().parent / "datasheet.md"
BEGIN = "<!-- BEGIN GENERATED TABLES -->"
END = "<!-- END GENERATED TABLES -->"

CONFIGS = ("hazir", "cascade", "limiter", "pgood")
CORNERS = ("tt", "slow_cold", "fast_hot")
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# Netlist behind each bench's figures
SOURCES = {
    "conv": "extracted core",
    "top": "extracted core",
    "casc": "extracted cascade",
    "model": "model",
    "modelonly": "model",
    "pgth": "extracted monitor",
    "pgstart": "extracted monitor",
    "idle": "extracted limiter and monitor",
    "limloop": "extracted limiter",
    "limdc": "extracted limiter",
    "limramp": "extracted limiter",
    "limstart": "extracted limiter and monitor",
    "limfloor": "extracted limiter",
}
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")
# Drawn blocks: configuration, cell and the heading of its table
BLOCKS = [("cascade", "hazir_cascade", "The drawn cascade, signoff/cascade.toml"),
          ("limiter", "hazir_limiter", "The drawn limiter, signoff/limiter.toml"),
          ("pgood", "hazir_pgood", "The drawn monitor, signoff/pgood.toml")]

# Per-corner summary: configuration, row, figure and condition
SUMMARY = [
    ("hazir", "vout_min", "Vout", "1.2 Vpp, 10 kOhm"),
    ("cascade", "cascade_vout", "Vout, cascade alone", "1.2 Vpp, 10 kOhm"),
    ("hazir", "pce", "PCE", "1.2 Vpp, 10 kOhm"),
    ("hazir", "startup", "Start-up to 1.1 V", "1.2 Vpp, 10 kOhm"),
    ("hazir", "handover_1v2", "Fine path valid", "1.2 Vpp, 10 kOhm"),
    ("hazir", "limiter_leak_1v2", "Limiter current", "1.2 Vpp, 10 kOhm"),
    ("hazir", "vout_clamp", "Vout, clamped", "2.0 Vpp, 10 kOhm"),
    ("hazir", "vout_peak_clamped", "Peak vout at start-up", "2.0 Vpp, 10 kOhm"),
    ("hazir", "handover_2v0", "Fine path valid", "2.0 Vpp, 10 kOhm"),
    ("hazir", "limiter_knee_low", "Limiter knee", "12 uA sink"),
    ("hazir", "limiter_knee_high", "Limiter knee", "2 mA sink"),
    ("hazir", "pg_rise", "Power-good rising threshold", "static, vout ramped at 1 mV/s"),
    ("hazir", "pg_hyst", "Power-good hysteresis", "static, vout ramped at 1 mV/s"),
]


class TableError(Exception):
    pass


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise TableError(f"cannot read {path}: not UTF-8 text")


def split_row(line):
    # Cells may hold an escaped bar (10 kOhm \|\| 1 nF)
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        raise TableError(f"not a table row: {line!r}")
    return [cell.strip() for cell in cells[1:-1]]


def read_table(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path} holds no table rows")
    if split_row(lines[0]) != HEADER:
        raise TableError(f"{path} has an unexpected header: {lines[0]}")
    rows = [split_row(line) for line in lines[2:]]
    for row in rows:
        if len(row) != len(HEADER):
            raise TableError(f"{path} has a row of {len(row)} cells: {row[0]}")
    return rows


def read_specs(clone):
    specs = {}
    for path in sorted((clone / "signoff").glob("*.toml")):
        try:
            config = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"cannot parse {path}: {error}")
        for spec in config.get("spec", []):
            specs[spec.get("about") or spec["name"]] = spec
    if not specs:
        raise TableError(f"no [[spec]] rows in {clone / 'signoff'}")
    return specs


def source_of(figure):
    owner, name = figure.split(".", 1)
    if name in LAYOUT_FIGURES:
        return "layout"
    if owner not in SOURCES:
        raise TableError(f"bench {owner} (figure {figure}) has no source in doc/datasheet_tables.py")
    return SOURCES[owner]


def row_table(rows, specs):
    lines = ["| " + " | ".join(HEADER + ["From"]) + " |", "|" + "---|" * (len(HEADER) + 1)]
    for row in rows:
        about = row[0].replace("\\|", "|")
        if about not in specs:
            raise TableError(f"no row of the clone's signoff/*.toml reads {about!r}")
        lines.append("| " + " | ".join(row + [source_of(specs[about]["figure"])]) + " |")
    return lines


def read_values(path):
    records = list(csv.DictReader(read_text(path).splitlines()))
    if not records or not {"row", "where", "value", "unit"} <= set(records[0]):
        raise TableError(f"{path} holds no values")
    return records


def summary_table(values, specs_by_name):
    lines = ["| Figure | Condition | " + " | ".join(CORNERS) + " | Unit | From |",
             "|" + "---|" * (len(CORNERS) + 4)]
    for config, name, label, condition in SUMMARY:
        cells = []
        unit = ""
        for corner in CORNERS:
            found = [record for record in values[config]
                     if record["row"] == name and record["where"].split()[0] == corner
                     and "sample" not in record["where"]]
            if len(found) != 1:
                raise TableError(f"{config} values.csv has {len(found)} values of {name} at {corner}")
            try:
                cells.append(f"{float(found[0]['value']):.5g}")
            except ValueError:
                raise TableError(f"{config} values.csv: {name} at {corner} reads {found[0]['value']!r}")
            unit = found[0]["unit"]
        if name not in specs_by_name:
            raise TableError(f"no row named {name} in the clone's signoff/*.toml")
        source = source_of(specs_by_name[name]["figure"])
        lines.append(f"| {label} | {condition} | " + " | ".join(cells) + f" | {unit} | {source} |")
    return lines


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise TableError(f"cannot parse {path}: {error}")
    if not isinstance(report.get("verdict"), str) or not isinstance(report.get("figures"), dict):
        raise TableError(f"{path} holds no verdict or figures")
    return report


def check_commit(clone, commit):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise TableError(f"{commit!r} is not a commit hash")
    head = subprocess.run(["git", "-C", str(clone), "rev-parse", "HEAD"], capture_output=True, text=True)
    if head.returncode == 0 and not head.stdout.strip().startswith(commit):
        raise TableError(f"{clone} is at {head.stdout.strip()[:12]}, not {commit}")


def generate(clone, commit):
    check_commit(clone, commit)
    specs = read_specs(clone)
    specs_by_name = {spec["name"]: spec for spec in specs.values()}
    tables = {}
    values = {}
    reports = {}
    for config in CONFIGS:
        folder = clone / "build" / "signoff" / config
        tables[config] = read_table(folder / "spec" / "table.md")
        values[config] = read_values(folder / "spec" / "values.csv")
        reports[config] = read_report(folder / "report.json")
    areas = []
    for config, cell, _ in BLOCKS:
        area = reports[config]["figures"].get(f"{cell}.area_um2")
        if not isinstance(area, (int, float)):
            raise TableError(f"the report.json of {config} has no figure {cell}.area_um2")
        areas.append(f"{cell} {area:.0f} um2")
    verdicts = ", ".join(f"SIGNOFF {reports[config]['verdict']} ({config})" for config in CONFIGS)

    lines = [BEGIN,
             "",
             f"The tables in this block were generated by `doc/datasheet_tables.py` from spec/table.md, "
             f"spec/values.csv and report.json of `signoff run` on "
             + ", ".join(f"signoff/{config}.toml" for config in CONFIGS)
             + f", as run by `.ci/run` on commit {commit}.",
             f"The verdicts were {verdicts}. The drawn blocks cover " + ", ".join(areas) + " (CELL.area_um2).",
             "",
             "### At each corner",
             ""]
    lines += summary_table(values, specs_by_name)
    lines += ["", "### Every row of signoff/hazir.toml", ""]
    lines += row_table(tables["hazir"], specs)
    for config, _, heading in BLOCKS:
        lines += ["", f"### {heading}", ""]
        lines += row_table(tables[config], specs)
    lines += ["", END]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 doc/datasheet_tables.py CLONE COMMIT", file=sys.stderr)
        return 2
    clone = Path(argv[1])
    try:
        block = generate(clone, argv[2])
        text = read_text(DATASHEET)
        if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
            raise TableError(f"{DATASHEET} must hold {BEGIN} and then {END}, once each")
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    DATASHEET.write_text(head + block + tail)
    print(f"datasheet_tables: {DATASHEET} now carries the tables of {clone} at {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
