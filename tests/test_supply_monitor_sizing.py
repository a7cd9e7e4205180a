import pytest

from amprect.sizing import supply_monitor as monitor


def test_read_segment_gives_the_hysteresis():
    taps = monitor.divider()
    total = taps["top"] + taps["middle"] + taps["bottom"]
    below = taps["middle"] + taps["bottom"]
    rise = monitor.VREF * total / below
    fall = monitor.VREF * (total + taps["hyst_read"]) / (below + taps["hyst_read"])
    assert rise == pytest.approx(monitor.READ_LEVEL)
    assert rise - fall == pytest.approx(monitor.HYSTERESIS)


def test_write_tap_counts_the_read_segment():
    taps = monitor.divider()
    total = sum(taps[key] for key in ("top", "middle", "bottom", "hyst_read"))
    below = taps["bottom"] + taps["hyst_read"]
    assert monitor.VREF * total / below == pytest.approx(monitor.WRITE_LEVEL)
    fall = monitor.VREF * (total + taps["hyst_write"]) / (below + taps["hyst_write"])
    assert monitor.WRITE_LEVEL - fall == pytest.approx(monitor.HYSTERESIS)


def test_ptat_voltage_by_hand():
    # n k T / q ln 8 at 300.15 K: 1.0135 * 25.86 mV * 2.079
    assert monitor.core()["ptat_volts"] == pytest.approx(0.05450, rel=1e-3)


def test_slope_cancels_by_hand():
    # R3 (dVptat/dT / R1 + dVEB/dT / R2) is zero before the trim of R2
    core = monitor.core()
    ptat_slope = core["ptat_volts"] / 300.15
    slope = ptat_slope / core["r1"] + monitor.VEB_SLOPE / (core["r2"] / monitor.R2_TRIM)
    assert slope == pytest.approx(0, abs=1e-15)


def test_segments_add_up():
    string = monitor.segments(1.0e6, 4)
    assert string.ohms == pytest.approx(1.0e6, rel=1e-4)


def test_netlist_has_the_eight_and_the_unit():
    text = monitor.netlist()
    assert text.count("sky130_fd_pr__pnp_05v5_W3p40L3p40") == 9
    assert "m=" not in text
    assert ".subckt supply_monitor VDD VSS READ_OK WRITE_OK" in text


def test_segment_by_hand():
    # 100 um of res_xhigh_po_0p35: 2581.6 * 100 / 0.35 - 2 * 106.6 Ohm
    assert monitor.String(1, 100.0).ohms == pytest.approx(737386, rel=1e-5)


def test_fingers_are_repeated_instances():
    text = monitor.netlist(sizes=monitor.size(core_source=monitor.Mos(8.0, 4.0, 3)))
    lines = [line for line in text.splitlines() if line.startswith("Xsrc_a")]
    assert [line.split()[0] for line in lines] == ["Xsrc_a_0", "Xsrc_a_1", "Xsrc_a_2"]
    assert all(line.endswith("w=8.0 l=4.0") for line in lines)


def test_every_lvt_pfet_at_least_035():
    for line in monitor.netlist().splitlines():
        if "pfet_01v8_lvt" in line:
            assert float(line.split("l=")[1]) >= 0.35


def test_comparator_offset_by_hand():
    # pair 8.46 / sqrt(16) = 2.115 mV, mirror 14.31 / sqrt(32) * 1.55 / 2.25 = 1.743 mV
    assert monitor.comparator_offset() == pytest.approx(2.741e-3, rel=1e-3)


def test_quiescent_by_hand():
    # bias (1.8 - 0.45) / 12 MOhm = 112.5 nA into the diode (2/4), the tail (3/4) and two comparators at 1/8 and 2/4
    parts = monitor.quiescent()
    assert parts["bias diode and its sinks"] == pytest.approx(112.5e-9 * (1 + 1.5 + 2 * (0.25 + 1)), rel=1e-6)
    assert parts["sense pull-up"] == pytest.approx(180e-9)
    assert parts["divider, both segments in"] == pytest.approx(1.8 / 4.2e6, rel=1e-6)
