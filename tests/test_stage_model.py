import csv
import math
from pathlib import Path

import numpy as np
import pytest
from pytest import approx

from amprect.sizing import stage_model
from amprect.sizing.rectifier import START, predictions
from amprect.sizing.stage_model import ModelError, Size, at_power, at_vout, contacts, currents, midpoint, solve, stripe_ohms

TABLE = Path(__file__).resolve().parents[1] / "studies" / "sizing_sweep.csv"


def simulated(variant):
    with TABLE.open(newline="") as handle:
        return next(line for line in csv.DictReader(handle) if line["variant"] == variant)


@pytest.fixture(scope="module")
def start():
    return predictions(START)


def test_vout_against_schematic(start):
    # The base row of the study is the bench on the schematic netlist at tt. A halved or
    # doubled switch current moves the model by more than 3%.
    assert start["vout"].vout == approx(float(simulated("base")["vout_m10dbm_v"]), rel=0.03)
    assert start["vout"].pce * 100 == approx(float(simulated("base")["pce_m10dbm_pct"]), abs=3)


@pytest.mark.parametrize("key, column", [("read", "p_read_dbm"), ("write", "p_write_dbm"),
                                         ("sens", "p1v_1meg_dbm")])
def test_levels_against_schematic(start, key, column):
    # 1 dB is a quarter of a factor of 2 in power
    assert start[key].absorbed_dbm == approx(float(simulated("base")[column]), abs=1.0)


def test_power_balance_at_the_nodes():
    # power that Cc delivers into N1 and N2, against the model's output plus losses
    size = Size(2.0, 4.0)
    point = solve(0.6, 50e3, size)
    rail = point.vout / 2
    node, nfet, pfet = currents(0.6, rail, midpoint(0.6, rail, size), size)
    delivered = 2 * 2 * np.mean(node * (nfet - pfet))
    assert delivered == approx(point.absorbed, rel=0.01)
    assert point.output == approx(point.vout ** 2 / 50e3, rel=0.01)


def test_wider_pfet_lowers_conduction_loss():
    narrow = solve(0.6, 50e3, Size(2.0, 4.0))
    wide = solve(0.6, 50e3, Size(2.0, 8.0))
    assert wide.conduction_loss < narrow.conduction_loss
    assert wide.reverse_charge > narrow.reverse_charge


@pytest.mark.parametrize("width, count", [(0.42, 1), (0.63, 2), (1.0, 3), (2.0, 6)])
def test_contacts_along_a_finger(width, count):
    # 0.17 um licons at 0.34 um pitch, 0.06 um inside each end of the diffusion
    assert contacts(width) == count


def test_stripe_by_hand():
    # 1 um nfet fingers: three licons of 185 Ohm a stripe, one drain and two source stripes
    stripe = 185 / 3
    assert stripe_ohms(1.0, 2, 185) == approx(stripe + stripe / 2)
    assert stripe_ohms(1.0, 8, 185) == approx(stripe / 4 + stripe / 5)


def test_wire_loss_only_when_asked():
    bare = solve(0.6, 50e3, Size(2.0, 4.0))
    drawn = solve(0.6, 50e3, Size(2.0, 4.0, wire=True))
    assert bare.wire_loss == 0
    assert drawn.wire_loss > 0
    assert drawn.pce < bare.pce


def test_at_power_hits_target():
    point = at_power(-12.0, 50e3, Size(2.0, 4.0))
    assert point.absorbed_dbm == approx(-12.0, abs=0.01)


def test_at_vout_just_above_target():
    point = at_vout(1.0, 1e6, Size(2.0, 4.0))
    assert 1.0 <= point.vout < 1.001


@pytest.mark.parametrize("size", [Size(0.0, 4.0), Size(2.0, -1.0), Size(2.0, 4.0, fingers=3),
                                  Size(2.0, 4.0, fingers=0)], ids=["no_nfet", "negative_pfet", "odd", "none"])
def test_bad_size(size):
    with pytest.raises(ModelError):
        solve(0.6, 50e3, size)


@pytest.mark.parametrize("amplitude, load", [(0.0, 50e3), (0.6, 0.0), (math.nan, 50e3)],
                         ids=["no_amplitude", "no_load", "garbled"])
def test_bad_point(amplitude, load):
    with pytest.raises(ModelError):
        solve(amplitude, load, Size(2.0, 4.0))


def test_unreachable_target():
    with pytest.raises(ModelError, match="no node amplitude"):
        at_vout(20.0, 50e3, Size(2.0, 4.0))


def test_channel_off_and_on():
    off = stage_model.channel(stage_model.NFET, 1.0, 0.0, 0.0, 0.9)
    on = stage_model.channel(stage_model.NFET, 1.0, 1.8, 0.0, 0.05)
    # kit model at tt: about 1e-12 A off at 0.9 V and 59 uA on at 50 mV (studies/switch_fit.py sweeps)
    assert 1e-14 < off < 1e-11
    assert on == approx(59e-6, rel=0.2)


def fake_points(monkeypatch, values):
    # absorbed in dBm and PCE of each amplitude of the grid, in grid order
    points = iter(values)

    def solve_stub(amplitude, load, size):
        dbm, pce = next(points)
        absorbed = 1e-3 * 10 ** (dbm / 10)
        return stage_model.Point(amplitude, 1.0, load, absorbed, pce * absorbed, 0, 0, 0, 0, 0)

    monkeypatch.setattr(stage_model, "solve", solve_stub)


@pytest.mark.parametrize("values", [[(-15, 0.5), (-10, 0.7)], [(-15, 0.7), (-10, 0.5)]], ids=["rising", "falling"])
def test_peak_takes_the_greatest(monkeypatch, values):
    fake_points(monkeypatch, values)
    assert stage_model.peak(50e3, Size(2.0, 4.0), steps=2).pce == approx(0.7)


def test_peak_leaves_out_powers_past_the_range(monkeypatch):
    fake_points(monkeypatch, [(-21, 0.9), (-10, 0.6), (-4.9, 0.8)])
    assert stage_model.peak(50e3, Size(2.0, 4.0), steps=3).pce == approx(0.6)


def test_peak_with_nothing_in_range(monkeypatch):
    fake_points(monkeypatch, [(-25, 0.5), (-2, 0.7)])
    with pytest.raises(ModelError, match="no amplitude"):
        stage_model.peak(50e3, Size(2.0, 4.0), steps=2)


def test_peak_against_schematic(start):
    # the base row's sweep peaks below the vout bench's -10 dBm point, as no sweep point falls there
    assert start["peak"].pce * 100 == approx(float(simulated("base")["pce_peak_pct"]), abs=3)
