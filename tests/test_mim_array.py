from pytest import approx

from amprect.primitives.mim_array import unit_capacitance


def test_coupling_cap_by_hand():
    # 2 fF/um2 over the area and 0.19 fF/um round the edge of a 4.81 um unit
    by_hand = 4 * (2.0 * 4.81**2 + 0.19 * 4 * 4.81) * 1e-15

    assert 4 * unit_capacitance(4810, 4810) == approx(by_hand, rel=1e-9)
    assert 4 * unit_capacitance(4810, 4810) == approx(0.2e-12, rel=0.01)
