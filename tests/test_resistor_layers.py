import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
NSD, EXTBLOCK, ACTIV = (7, 0), (111, 0), (1, 0)


def layer_region(layout, layer):
    index = layout.find_layer(*layer)
    return db.Region(layout.top_cell().begin_shapes_rec(index)) if index is not None else db.Region()


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor_cases")
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_resistor_cases.py"), str(folder)], check=True)
    return folder


def with_layers(path):
    subprocess.run([sys.executable, str(ROOT / "layout" / "resistor_layers.py"), str(path)], check=True)
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def added(cases):
    return with_layers(cases / "resistor_beside_tie.gds")


def test_resistor_gets_nsd_and_extblock_like_the_pcell(added):
    nsd = layer_region(added, NSD)
    assert nsd.count() == 1
    assert nsd.bbox() == db.DBox(-0.18, -0.18, 0.68, 21.04).to_itype(added.dbu)
    assert layer_region(added, EXTBLOCK).bbox() == db.DBox(-0.2, -0.18, 0.7, 21.04).to_itype(added.dbu)


def test_tie_and_transistor_stay_p_plus(added):
    assert (layer_region(added, NSD) & layer_region(added, ACTIV)).is_empty()


# A gap of 0.12 um between the implants of two units at 0.98 um pitch would break EXTB.b.
def test_units_in_a_subcell_are_flattened_and_joined(cases):
    layout = with_layers(cases / "unit_pair.gds")
    assert layout.top_cell().child_cells() == 0
    assert layer_region(layout, NSD).count() == 1
    assert layer_region(layout, EXTBLOCK).count() == 1
    assert layer_region(layout, NSD).bbox() == db.DBox(4.82, 4.82, 6.66, 26.04).to_itype(layout.dbu)
