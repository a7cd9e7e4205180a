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
    # n k T / q ln 8 at 300.15 K: 1.028 * 25.86 mV * 2.079
    assert monitor.core()["ptat_volts"] == pytest.approx(0.05528, rel=1e-3)


def test_segments_add_up():
    string = monitor.segments(1.0e6, 4)
    assert string.ohms == pytest.approx(1.0e6, rel=1e-4)


def test_netlist_has_the_eight_and_the_unit():
    text = monitor.netlist()
    assert text.count("sky130_fd_pr__pnp_05v5_W0p68L0p68") == 9
    assert "m=" not in text
    assert ".subckt supply_monitor VDD VSS READ_OK WRITE_OK" in text
