import numpy as np
import pytest

from layout.merge_fingers import fold_bodies, merge, resistor_bodies, sort_caps, value
from model import casc_post
from model.measure import Record
from test_measure import conv_run, write_table


# CASC POST SCRIPT

def test_casc_figures_of_synthetic_run():
    t, signals, info, expected = conv_run()
    figures = casc_post.figures(Record(t, signals), info)

    assert set(figures) <= set(expected)
    assert "vout" in figures and "pce_pct" in figures
    for name, value in figures.items():
        assert value == pytest.approx(expected[name], rel=1e-6, abs=1e-9), name


def test_casc_missing_column_prints_nothing(tmp_path, capsys):
    t, signals, info, _ = conv_run()
    del signals["vout"]
    write_table(tmp_path / "casc.dat", ["time"] + list(signals), np.column_stack([t] + list(signals.values())))
    (tmp_path / "casc.info").write_text("".join(f"{name} {value:.10g}\n" for name, value in info.items()))

    assert casc_post.main(str(tmp_path)) == 1
    assert capsys.readouterr().out == ""


# FINGER MERGE

NETLIST = [
    ".subckt flat",
    "X0 hi g in w sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u",
    "X1 in g hi w sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u",
    "X2 hi in g w sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u",
    "X3 in rfp cap_cmim l=70.62u w=70.62u",
    "C0 in gnd 2f",
    ".ends",
]


def test_swapped_fingers_merge_into_one_device():
    lines = merge(NETLIST, "cell", ["hi", "in", "g", "w", "rfp", "gnd"])
    devices = [line for line in lines if line.startswith("XM")]

    assert lines[0] == ".subckt cell hi in g w rfp gnd"
    assert len(devices) == 2
    first = dict(item.split("=") for item in devices[0].split()[6:])
    assert devices[0].split()[1:6] == ["hi", "g", "in", "w", "sg13_lv_pmos"]
    assert float(first["w"]) == pytest.approx(10e-6)
    assert first["ng"] == "2"
    assert float(first["ad"]) == pytest.approx(2.65e-12)   # 1.7p as drain plus 0.95p as source
    assert float(first["as"]) == pytest.approx(1.9e-12)
    assert "X3 in rfp cap_cmim l=70.62u w=70.62u" in lines and "C0 in gnd 2f" in lines


def test_merge_refuses_a_port_without_net():
    with pytest.raises(ValueError, match="vout"):
        merge(NETLIST, "cell", ["hi", "vout"])


def test_merge_refuses_a_multiplied_line():
    with pytest.raises(ValueError, match="one finger"):
        merge(NETLIST[:1] + ["X9 a b c d sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=1u m=2"] + NETLIST[-1:], "cell", [])


# RESISTOR BODIES

EXT = """device rsubckt rhigh 10 20 11 21 w=100 l=38000 "gnd" "a_10_20#" 0 0 "r1" 100 8600,372 "n1" 100 8600,372
device rsubckt rhigh 10 40 11 41 w=100 l=38000 "gnd" "a_10_40#" 0 0 "n1" 100 8600,372 "r2" 100 8600,372
"""


def test_body_capacitance_moves_half_onto_each_terminal():
    bodies = resistor_bodies(EXT)
    lines = fold_bodies([".subckt cell r1 r2 gnd", "C0 a_10_20# gnd 4f", "C1 a_10_20# a_10_40# 8f",
                         "C2 a_10_40# n1 2f", "C3 r1 gnd 1f", "C4 a_10_40# vout 4f", ".ends"], bodies)
    caps = {tuple(sorted(line.split()[1:3])): value(line.split()[3]) for line in lines if line.startswith("C")}

    assert bodies == {"a_10_20#": (["r1", "n1"], "gnd"), "a_10_40#": (["n1", "r2"], "gnd")}
    assert lines[-1] == ".ends"
    assert not any("a_10_" in line for line in lines)
    assert caps[("gnd", "r1")] == pytest.approx(1e-15)   # C3 as it was, and C0 dropped: the model carries it
    assert ("gnd", "n1") not in caps
    assert caps[("n1", "r2")] == pytest.approx(2e-15 + 1e-15)   # C2 on the other terminal, a quarter of C1
    assert caps[("r1", "r2")] == pytest.approx(2e-15)
    assert caps[("n1", "vout")] == pytest.approx(2e-15) and caps[("r2", "vout")] == pytest.approx(2e-15)


def test_capacitor_order_of_the_extraction_does_not_reach_the_netlist():
    bodies = resistor_bodies(EXT)
    body = ["C0 a_10_20# a_10_40# 0.1f", "C1 a_10_40# vout 0.2f", "C2 r1 gnd 1f", "C3 vout a_10_20# 0.3f",
            "C4 n1 vout 0.7f"]
    first = fold_bodies(sort_caps(["X1 r1 n1 gnd rhigh l=84u w=0.5u"] + body + [".ends"]), bodies)
    second = fold_bodies(sort_caps(["X1 r1 n1 gnd rhigh l=84u w=0.5u"] + body[::-1] + [".ends"]), bodies)

    assert first == second
    assert first[1] == "C3 gnd r1 1f"   # after the three body lines in the order of their two nets
