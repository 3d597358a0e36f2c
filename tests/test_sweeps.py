from types import SimpleNamespace

import pytest

import model.sweeps as sweeps
from model.measure import MeasureError


def cliff(vin_pp):
    """An output that is off under 0.8 Vpp, climbs 10 V a volt up to 0.9 Vpp and 1.5 V a volt above."""
    if vin_pp < 0.8:
        return 0.0
    if vin_pp < 0.9:
        return 10 * (vin_pp - 0.8)
    return 1.0 + 1.5 * (vin_pp - 0.9)


def test_bound_finds_the_top_of_the_cliff(monkeypatch):
    monkeypatch.setattr(sweeps, "solve", lambda char, vin_pp, rload: SimpleNamespace(vout=cliff(vin_pp)))
    # At 0.9 Vpp a 1% step straddles the corner and moves vout by 52 mV against 40 mV; at 0.905 Vpp
    # by 30.5 mV against 40.3 mV. Five halvings of 0.8 to 1.0 Vpp leave 6.25 mV.
    assert 0.9 < sweeps.bound(None, 10e3) <= 0.9 + 0.2 / 32


def test_bound_over_the_whole_grid_is_its_foot(monkeypatch):
    monkeypatch.setattr(sweeps, "solve", lambda char, vin_pp, rload: SimpleNamespace(vout=0.5 * vin_pp))
    assert sweeps.bound(None, 10e3) == min(sweeps.VIN_PP)


def test_bound_fails_where_the_top_does_not_hold(monkeypatch):
    monkeypatch.setattr(sweeps, "solve", lambda char, vin_pp, rload: SimpleNamespace(vout=50 * vin_pp - 90))
    with pytest.raises(MeasureError, match="does not hold at 2.0 Vpp"):
        sweeps.bound(None, 10e3)
