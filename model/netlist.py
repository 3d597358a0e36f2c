import re
from dataclasses import dataclass
from pathlib import Path

from model.measure import MeasureError

SWITCH_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWITCH_MIN_WIDTH = 10e-6   # m; the body selectors are 1 um wide

# Stage k: inputs (positive, negative), lo, hi
STAGE_NETS = {
    1: ("rfp", "rfn", "gnd", "v1"),
    2: ("a2p", "a2n", "v1", "v2"),
    3: ("a3p", "a3n", "v2", "vout"),
}
COUPLING = {2: (("rfp", "a2p"), ("rfn", "a2n")), 3: (("rfp", "a3p"), ("rfn", "a3n"))}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass
class Device:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str]
    line: str

    def value(self, key: str) -> float:
        return number(self.params[key])


def number(text: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


# READING

def logical_lines(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(path) -> dict[str, tuple[list[str], list[str]]]:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    found, name, ports, body = {}, None, [], []
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name, ports, body = words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], []
        elif head == ".ends":
            if name is None:
                raise MeasureError(f"{path}: .ends without .subckt")
            found[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise MeasureError(f"{path}: .subckt {name} has no .ends")
    return found


def split_instance(line: str) -> tuple[str, list[str], str, dict[str, str]]:
    words = line.split()
    params = dict(w.lower().split("=", 1) for w in words if "=" in w)
    plain = [w.lower() for w in words if "=" not in w]
    return plain[0], plain[1:-1], plain[-1], params


def flatten(cells, top: str, prefix="", mapping=None) -> tuple[list[Device], list[tuple[str, str, float]]]:
    """Leaf instances and plain capacitors of top, with inner nets named by instance path."""
    ports, body = cells[top]
    mapping = mapping if mapping is not None else {p: p for p in ports}

    def net(name):
        return mapping.get(name, f"{prefix}{name}")

    devices, capacitors = [], []
    for line in body:
        head = line[0].lower()
        if head == "c":
            words = line.split()
            capacitors.append((net(words[1].lower()), net(words[2].lower()), number(words[3])))
        elif head == "x":
            name, nodes, model, params = split_instance(line)
            nodes = [net(n) for n in nodes]
            if model in cells:
                inner_ports = cells[model][0]
                inner = dict(zip(inner_ports, nodes))
                more_devices, more_caps = flatten(cells, model, f"{prefix}{name}_", inner)
                devices += more_devices
                capacitors += more_caps
            else:
                devices.append(Device(f"{prefix}{name}", nodes, model, params, line))
        elif head in "mrdlv":
            raise MeasureError(f"unexpected element in {top}: {line[:60]}")
    return devices, capacitors


def read_cascade(path):
    cells = subcircuits(path)
    if "hazir_cascade" not in cells:
        raise MeasureError(f"{path}: no .subckt hazir_cascade")
    devices, capacitors = flatten(cells, "hazir_cascade")
    return devices, capacitors


# STAGES

@dataclass
class Switch:
    stage: int
    kind: str          # "n" or "p"
    side: str          # "p" or "n": the stage input that it connects
    device: Device


def stage_switches(devices) -> dict[int, dict[str, Switch]]:
    stages = {}
    for k, (inp, inn, lo, hi) in STAGE_NETS.items():
        found = {}
        for device in devices:
            if device.model not in SWITCH_MODELS or device.value("w") < SWITCH_MIN_WIDTH:
                continue
            drain, gate, source, body = device.nodes
            kind = "n" if device.model.endswith("nmos") else "p"
            rail = lo if kind == "n" else hi
            for side, net in (("p", inp), ("n", inn)):
                if {drain, source} == {net, rail}:
                    key = kind + side
                    if key in found:
                        raise MeasureError(f"stage {k}: two {kind}MOS switches from {net} to {rail}")
                    found[key] = Switch(k, kind, side, device)
        missing = sorted({"np", "nn", "pp", "pn"} - set(found))
        if missing:
            raise MeasureError(f"stage {k}: no switch {', '.join(missing)} in the cascade netlist")
        stages[k] = found
    return stages


def coupling_units(devices, capacitors) -> dict[int, dict[str, object]]:
    """MIM units and parasitic capacitance of each coupling capacitor pair, and the stage inputs' own load."""
    result = {}
    for k, pairs in COUPLING.items():
        units, plain = [], 0.0
        for a, b in pairs:
            for device in devices:
                if device.model == "cap_cmim" and set(device.nodes[:2]) == {a, b}:
                    units.append((device.value("w"), device.value("l")))
            plain += sum(c for x, y, c in capacitors if {x, y} == {a, b})
        if not units:
            raise MeasureError(f"stage {k}: no coupling capacitor units in the cascade netlist")
        inputs = [b for _, b in pairs]
        others = {a for a, _ in pairs}
        load = sum(c for x, y, c in capacitors
                   if (x in inputs) != (y in inputs) and not ({x, y} & others))
        result[k] = {"units": units, "parallel_f": plain, "input_load_f": load / 2}
    return result


def bottom_plate(capacitors) -> float:
    """Capacitance of the coil terminals to gnd, one terminal."""
    total = sum(c for x, y, c in capacitors if {x, y} in ({"rfp", "gnd"}, {"rfn", "gnd"}))
    return total / 2


def rail_units(devices, capacitors) -> dict[int, dict[str, object]]:
    """MIM units and plain capacitance of v1 and v2, each taken to a steady level."""
    result = {}
    for k, net in ((1, "v1"), (2, "v2")):
        units = [(d.value("w"), d.value("l")) for d in devices
                 if d.model == "cap_cmim" and net in d.nodes[:2] and "gnd" in d.nodes[:2]]
        plain = sum(c for x, y, c in capacitors if net in (x, y) and x != y)
        result[k] = {"units": units, "plain_f": plain}
    return result
