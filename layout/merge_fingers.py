import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$")
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    scale = SUFFIX.get(text[-1])
    return float(text[:-1]) * scale if scale else float(text)


def resistor_bodies(ext):
    """Body node of each resistor in Magic's .ext, with its two terminals and its substrate net."""
    bodies = {}
    for line in ext.splitlines():
        if line.startswith("device rsubckt"):
            nets = re.findall(r'"([^"]+)"', line)
            bodies[nets[1]] = (nets[2:4], nets[0])
    return bodies


# The kit's rhigh model carries the body's own capacitance to the substrate,
# so Magic's copy of it is dropped. What couples a body to other nets is moved
# half onto each of the resistor's terminals.
def fold_bodies(lines, bodies):
    caps = {}
    kept = []
    for line in lines:
        parts = line.split()
        if line[:1] != "C" or not (parts[1] in bodies or parts[2] in bodies):
            kept.append(line)
            continue
        body, other = (parts[1], parts[2]) if parts[1] in bodies else (parts[2], parts[1])
        if other == bodies[body][1]:
            continue
        ends = [bodies[net][0] if net in bodies else [net, net] for net in (body, other)]
        for a in ends[0]:
            for b in ends[1]:
                if a != b:
                    key = tuple(sorted((a, b)))
                    caps[key] = caps.get(key, 0.0) + value(parts[3]) / 4
    tail = kept.index(next(line for line in kept if line.lower().startswith(".ends")))
    folded = [f"Cbody{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(caps.items())]
    return kept[:tail] + folded + kept[tail:]


# Magic writes the parasitic capacitors in an order that changes from run to run. ngspice's
# time steps follow the order of the matrix, so the same layout took different steps in two
# extractions and a mismatch sample of limdc failed in one. Sorted and renamed, the lines (and
# the sums of the folded bodies) come out the same on every run.
def sort_caps(lines):
    caps = sorted((line.split() for line in lines if line[:1] == "C"),
                  key=lambda parts: (min(parts[1:3]), max(parts[1:3]), parts[3]))
    if not caps:
        return lines
    first = next(index for index, line in enumerate(lines) if line[:1] == "C")
    rest = [line for line in lines if line[:1] != "C"]
    named = [f"C{index} {min(parts[1:3])} {max(parts[1:3])} {' '.join(parts[3:])}"
             for index, parts in enumerate(caps)]
    return rest[:first] + named + rest[first:]


def merge(lines, cell, ports):
    groups = {}
    order = []
    kept = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        if "ng" in params or "m" in params:
            raise ValueError(f"merge_fingers: expected one finger a line: {line}")
        key = (model, gate, bulk, frozenset((drain, source)), params["w"], params["l"])
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "count": 0, "area": {}, "perimeter": {},
                           "pre_layout": params.get("pre_layout", "0")}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params[perimeter])

    devices = []
    for index, key in enumerate(order):
        model, gate, bulk, _, width, length = key
        group = groups[key]
        drain, source = group["drain"], group["source"]
        total = group["count"] * value(width)
        devices.append(
            f"XM{index} {drain} {gate} {source} {bulk} {model} "
            f"ad={group['area'][drain]:.6g} pd={group['perimeter'][drain]:.6g} "
            f"as={group['area'][source]:.6g} ps={group['perimeter'][source]:.6g} "
            f"w={total:.6g} l={value(length):.6g} ng={group['count']} pre_layout={group['pre_layout']}")

    # The flattened cell has lost its ports, so the subcircuit line is written anew.
    header = kept.index(next(line for line in kept if line.lower().startswith(".subckt")))
    nets = {net for line in devices for net in line.split()[1:5]}
    nets |= {net for line in kept if line[:1] in "CX" for net in line.split()[1:3]}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError(f"merge_fingers: no net for ports {' '.join(missing)}")
    return kept[:header] + [f".subckt {cell} {' '.join(ports)}"] + devices + kept[header + 1:]


def main(source, target, cell, ports):
    lines = Path(source).read_text().splitlines()
    # Magic gives every resistor body a node of its own, joined to the rest only by capacitance,
    # which leaves ngspice a singular matrix at the operating point.
    ext = Path(source).with_name(f"{cell}_flat.ext")
    lines = fold_bodies(sort_caps(lines), resistor_bodies(ext.read_text()))
    try:
        merged = merge(lines, cell, ports.split())
    except (ValueError, KeyError, StopIteration) as error:
        print(error, file=sys.stderr)
        return 1
    Path(target).write_text("* Magic's extraction with the fingers merged, made by layout/merge_fingers.py\n"
                            + "\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:5]))
