import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.measure import MeasureError
from model.netlist import (STAGE_NETS, bottom_plate, coupling_units, number, rail_units, read_cascade,
                           stage_switches)

ROOT = Path(__file__).resolve().parent.parent
PDK_OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# Sweep grids: drive u (differential), drop x (forward positive), nMOS source level
DRIVE = (-1.2, 1.2, 0.025)
DROP = (-1.2, 0.7, 0.025)
LO_LEVELS = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25)
HI_LEVEL = 1.0
OUTPUT = (0.0, 2.0, 0.002)
FREQ = 13.56e6
TANK = ROOT / "benches" / "tank.inc"
TANK_PARAMS = {"l": "lcoil", "c": "ctank", "r": "rpar"}


def grid(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 6)


def write_spiceinit(folder: Path):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        osdi = PDK_OSDI / name
        if not osdi.is_file():
            raise MeasureError(f"{osdi}: no such model library")
        lines.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder: Path, name: str, text: str):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=1800).returncode
    body = log.read_text()
    if status != 0 or "error" in body.lower().replace("reltol", ""):
        raise MeasureError(f"{deck}: ngspice failed (exit {status}), see {log}")


def read_columns(path: Path, count: int) -> np.ndarray:
    if not path.is_file():
        raise MeasureError(f"{path}: not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 * count:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return data[:, 1::2][:, :count]


# SWITCHES

def switch_deck(header, switch, lo_level):
    """One switch alone, its drive and drop swept.

    vx sets the drop from the rail (lo or hi) to the switch's own input and carries the switch current,
    which closes through it. forward is the current from the rail side to the input side for the nMOS
    and from the input to hi for the pMOS, so it is positive when the switch conducts forward."""
    k = switch.stage
    inp, inn, lo, hi = STAGE_NETS[k]
    own, other = (inp, inn) if switch.side == "p" else (inn, inp)
    drain, gate, source, body = switch.device.nodes
    rename = {own: "own", other: "other", lo: "lo", hi: "hi", "gnd": "0"}
    if switch.kind == "p":
        rename[body] = "well"
    nodes = []
    for node in (drain, gate, source, body):
        if node not in rename:
            raise MeasureError(f"stage {k} switch {switch.device.name}: terminal on {node}, outside the stage")
        nodes.append(rename[node])
    params = " ".join(f"{key}={value}" for key, value in switch.device.params.items())
    line = f"xsw {' '.join(nodes)} {switch.device.model} {params}"

    if switch.kind == "p":
        bias = [f"vhi hi 0 {HI_LEVEL}", "vx own hi 0", "vu own other 0",
                "bwell well 0 v = max(v(own), v(hi))"]
    else:
        bias = [f"vlo lo 0 {lo_level}", "vx lo own 0", "vu other own 0"]
    du, dx = DRIVE, DROP
    return "\n".join([
        f"stage {k} switch {switch.kind}{switch.side}",
        f".include {header}",
        line, *bias,
        ".control",
        f"dc vu {du[0]} {du[1]} {du[2]} vx {dx[0]} {dx[1]} {dx[2]}",
        "let forward = -i(vx)",
        "wrdata table.txt forward",
        ".endc", ".end", ""])


def characterise_switch(folder, header, switch, lo_level):
    name = f"s{switch.stage}_{switch.kind}{switch.side}_{lo_level:.2f}"
    work = folder / name
    work.mkdir(exist_ok=True)
    write_spiceinit(work)
    run_deck(work, "switch", switch_deck(header, switch, lo_level))
    current = read_columns(work / "table.txt", 1)[:, 0]
    drive, drop = grid(*DRIVE), grid(*DROP)
    if current.size != drive.size * drop.size:
        raise MeasureError(f"{work}: {current.size} points, expected {drive.size * drop.size}")
    return current.reshape(drop.size, drive.size).T   # [drive, drop]


# CAPACITORS

def unit_capacitance(folder, header, units, name="mim"):
    work = folder / name
    work.mkdir(exist_ok=True)
    write_spiceinit(work)
    lines = [f"xc{i} top 0 cap_cmim w={w:.6g} l={l:.6g}" for i, (w, l) in enumerate(units)]
    run_deck(work, "mim", "\n".join([
        "coupling capacitor units", f".include {header}", *lines, "vac top 0 dc 0 ac 1",
        ".control", f"ac lin 1 {FREQ} {FREQ}", "let c = -imag(i(vac)) / (2 * pi * frequency)",
        "wrdata c.txt c", ".endc", ".end", ""]))
    return float(read_columns(work / "c.txt", 1)[0, 0])


def coil_tank(path=TANK):
    """The coil tank of the benches: inductor, tuning capacitor and loss resistor, from its .param line."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for word in line.split()[1:]:
                name, _, value = word.partition("=")
                values[name.lower()] = value
    try:
        return {key: number(values[name]) for key, name in TANK_PARAMS.items()}
    except KeyError as missing:
        raise MeasureError(f"{path}: no .param {missing}") from None


# LIMITER AND MONITOR

def block_currents(folder, header):
    """The DC current of the limiter and of the monitor against vout, each block in a deck of its own.

    Each deck solves only its own block: with both in one matrix, the limiter's sweep at
    slow_cold stopped on 'timestep too small' at 0.608 V while the unpowered monitor
    shared the matrix (doc/notes/pgood-static-hysteresis.md).
    """
    work = folder / "blocks"
    work.mkdir(exist_ok=True)
    write_spiceinit(work)
    start, stop, step = OUTPUT
    run_deck(work, "limiter", "\n".join([
        "limiter current", f".include {header}", f".include {ROOT / 'cells' / 'hazir_limiter.spice'}",
        "vlim vlim 0 0", "xlim vlim 0 hazir_limiter",
        ".control", f"dc vlim {start} {stop} {step}", "let ilim = -i(vlim)", "wrdata lim.txt ilim",
        ".endc", ".end", ""]))
    run_deck(work, "monitor", "\n".join([
        "monitor current", f".include {header}", f".include {ROOT / 'cells' / 'hazir_pgood.spice'}",
        "vpg vpg 0 0", "xpg vpg pg 0 hazir_pgood", "cpg pg 0 50f",
        ".control", f"dc vpg {start} {stop} {step}", "let ipg = -i(vpg)", "wrdata pg.txt ipg",
        ".endc", ".end", ""]))
    level = grid(*OUTPUT)
    limiter = read_columns(work / "lim.txt", 1)[:, 0]
    monitor = read_columns(work / "pg.txt", 1)[:, 0]
    for name, values in (("limiter", limiter), ("monitor", monitor)):
        if values.size != level.size:
            raise MeasureError(f"{work}: {name} sweep has {values.size} points, expected {level.size}")
    return level, limiter, monitor


# ALL

def characterise(folder, header, netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    devices, capacitors = read_cascade(netlist)
    stages = stage_switches(devices)
    coupling = coupling_units(devices, capacitors)

    tables = {}
    for k, switches in stages.items():
        for key, switch in switches.items():
            levels = LO_LEVELS if (switch.kind == "n" and k > 1) else (0.0,)
            tables[f"s{k}_{key}"] = [characterise_switch(folder, header, switch, level).tolist()
                                     for level in levels]

    stage_caps = {}
    for k, entry in coupling.items():
        per_side = unit_capacitance(folder, header, entry["units"], f"mim{k}") / 2
        stage_caps[str(k)] = {"cc_f": per_side + entry["parallel_f"] / 2, "input_load_f": entry["input_load_f"]}

    rails = {}
    for k, entry in rail_units(devices, capacitors).items():
        if not entry["units"]:
            raise MeasureError(f"no MIM unit from v{k} to gnd in the cascade netlist")
        rails[str(k)] = unit_capacitance(folder, header, entry["units"], f"rail{k}") + entry["plain_f"]

    level, limiter, monitor = block_currents(folder, header)
    return {
        "drive": grid(*DRIVE).tolist(), "drop": grid(*DROP).tolist(), "lo_levels": list(LO_LEVELS),
        "switches": tables, "coupling": stage_caps, "bottom_plate_f": bottom_plate(capacitors),
        "rail_f": rails, "tank": coil_tank(),
        "output_level": level.tolist(), "limiter_a": limiter.tolist(), "monitor_a": monitor.tolist(),
        "freq": FREQ,
    }


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m model.characterise FOLDER HEADER NETLIST", file=sys.stderr)
        return 2
    data = characterise(argv[1], argv[2], argv[3])
    Path(argv[1], "characterisation.json").write_text(json.dumps(data))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
