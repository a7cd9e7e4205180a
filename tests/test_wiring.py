from pathlib import Path

import pytest

from amprect.measure import MeasureError
from amprect.measure.cli import main
from amprect.measure.wiring import effective, net_resistance, read_netlist, summary

CASES = Path(__file__).parent / "cases"


def write(tmp_path, body):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A B\n" + body + ".ends cell\n")
    return path


# hand calculation: 1 Ohm, then 2 Ohm || 2 Ohm, makes 2 Ohm

def test_ladder_against_hand_calculation():
    resistors, terminals = read_netlist(CASES / "wiring_ladder.spice")
    rows = net_resistance(resistors, terminals, "RFP")
    assert rows == [("X0", "cap_mim.bottom", pytest.approx(2.0, rel=1e-9))]


def test_both_sides_of_a_switch():
    resistors, terminals = read_netlist(CASES / "wiring_ladder.spice")
    rows = sorted(net_resistance(resistors, terminals, "N1"), key=lambda row: row[2])
    assert [(device, pin) for device, pin, _ in rows] == [("X0", "cap_mim.top"), ("X1", "nfet.sd"), ("X1", "nfet.sd")]
    assert [ohms for _, _, ohms in rows] == pytest.approx([0.0, 0.0, 3.0])


def test_from_pin_kind():
    resistors, terminals = read_netlist(CASES / "wiring_ladder.spice")
    rows = net_resistance(resistors, terminals, "N1", "cap_mim.top")
    assert ("X1", "nfet.sd", pytest.approx(3.0)) in rows
    assert all(pin != "cap_mim.top" for _, pin, _ in rows)


def test_series_and_bridge():
    # a balanced bridge carries no current in its middle wire
    wires = [("a", "b", 1), ("a", "c", 1), ("b", "d", 1), ("c", "d", 1), ("b", "c", 7)]
    assert effective(wires, "a", ["d"])["d"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [(3, 5), (5, 3)])
def test_greatest_in_both_orders(tmp_path, order):
    lines = "".join(f"X{n} A__{n} B sky130_fd_pr__cap_mim_m3_1 l=5 w=5\nRw{n} A A__{n} {ohms}\n"
                    for n, ohms in enumerate(order))
    resistors, terminals = read_netlist(write(tmp_path, lines))
    count, least, greatest, device = summary(net_resistance(resistors, terminals, "A"))["cap_mim.top"]
    assert (count, least, greatest) == (2, 3, 5)
    assert device == f"X{order.index(5)}"


def test_net_named_as_the_start_of_another(tmp_path):
    # AB__1 begins with the name of net A but is a piece of AB
    lines = ("X0 A__1 B sky130_fd_pr__cap_mim_m3_1 l=5 w=5\nRw0 A A__1 2\n"
             "X1 AB__1 B sky130_fd_pr__cap_mim_m3_1 l=5 w=5\nRw1 AB AB__1 3\n")
    resistors, terminals = read_netlist(write(tmp_path, lines))
    assert net_resistance(resistors, terminals, "A") == [("X0", "cap_mim.top", pytest.approx(2.0))]
    assert net_resistance(resistors, terminals, "AB") == [("X1", "cap_mim.top", pytest.approx(3.0))]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        read_netlist(tmp_path / "absent.spice")


def test_no_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(MeasureError, match="no subcircuit"):
        read_netlist(path)


@pytest.mark.parametrize("line", ["Rw0 A A__1 1k2\n", "Rw0 A A__1\n", "Rw0 A A__1 0\n", "L1 A B 1n\n",
                                  "X0 A B sky130_fd_pr__res_xhigh_po w=1 l=1\n"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(MeasureError, match="line 2"):
        read_netlist(write(tmp_path, line))


def test_unreached_terminal_fails(tmp_path):
    path = write(tmp_path, "X0 A__1 B sky130_fd_pr__cap_mim_m3_1 l=5 w=5\nX1 A B sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n")
    resistors, terminals = read_netlist(path)
    with pytest.raises(MeasureError, match="no wire joins A to A__1"):
        net_resistance(resistors, terminals, "A")


def test_unknown_net_fails():
    resistors, terminals = read_netlist(CASES / "wiring_ladder.spice")
    with pytest.raises(MeasureError, match="no node is named VOUT"):
        net_resistance(resistors, terminals, "VOUT")


def test_command_prints_table(capsys):
    assert main(["wiring", str(CASES / "wiring_ladder.spice"), "RFP", "N1:cap_mim.top"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[:6] == ["RFP", "RFP", "cap_mim.bottom", "1", "2", "2"]


def test_command_fails_on_missing_pin(capsys):
    assert main(["wiring", str(CASES / "wiring_ladder.spice"), "RFP:pfet.g"]) == 1
    assert "no pfet.g terminal" in capsys.readouterr().err
