import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
XSCHEMRC = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


def subckt_ports(cell):
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        if line.startswith(f".subckt {cell} "):
            return line.split()[2:]
    raise AssertionError(f"no .subckt {cell}")


# The symbol's pins, netlisted from an instance, must follow the port order of the shipped subcircuit,
# and the netlist must not define an empty hazir that would hide cells/hazir.spice.
def test_symbol_follows_top_level_ports(tmp_path):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    env = dict(os.environ, HOME=str(home), XSCHEM_USER_LIBRARY_PATH=str(ROOT / "cells"))
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
                    "--tcl", "set undo_type memory", "-o", str(tmp_path),
                    str(ROOT / "tests" / "cases" / "hazir_instance.sch")],
                   env=env, check=True, capture_output=True)
    netlist = (tmp_path / "hazir_instance.spice").read_text()
    instance = re.search(r"^xfront (.*)$", netlist, re.MULTILINE)
    assert instance, netlist
    nets = dict(zip(["rfp", "rfn", "vout", "pg", "gnd"], ["coil_p", "coil_n", "vdd_implant", "power_good", "vss"]))
    assert not re.search(r"^\.subckt hazir ", netlist, re.MULTILINE)
    assert instance.group(1).split() == [nets[port] for port in subckt_ports("hazir")] + ["hazir"]
