import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from amprect import netlist
from amprect.blocks.rectifier import rectifier
from amprect.sizing import supply_monitor

TESTS = Path(__file__).resolve().parent
VIEWS = TESTS.parent / "views"
CASES = TESTS / "cases"

# nets that each case schematic ties to the symbol's pins
NETS = {
    "rectifier": {"RFP": "rf_p", "RFN": "rf_n", "VOUT": "dc_out", "VSS": "GND"},
    "supply_monitor": {"VDD": "vdd", "VSS": "GND", "READ_OK": "read_ok", "WRITE_OK": "write_ok"},
}

PIN = re.compile(r"^B 5 .*\{.*\bname=(\S+)")


def rendered(block):
    if block == "rectifier":
        return netlist.render(rectifier())
    return supply_monitor.netlist()


def ports(block):
    for line in rendered(block).splitlines():
        words = line.split()
        if words[:2] == [".subckt", block]:
            return words[2:]
    raise AssertionError(f"no .subckt {block} in the rendered netlist")


def symbol_pins(path):
    return [match.group(1) for match in map(PIN.match, path.read_text().splitlines()) if match]


def xschem_netlist(block, views, folder):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH", pytrace=False)

    # xschem wants its own folder in HOME, so each run gets a fresh HOME
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out = folder / "netlist"
    out.mkdir(exist_ok=True)

    tcl = f'set undo_type memory; set XSCHEM_LIBRARY_PATH "{views}:$XSCHEM_SHAREDIR/xschem_library"'
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--tcl", tcl, "-o", str(out),
               "-N", f"{block}.spice", str(CASES / f"{block}_symbol.sch")]
    result = subprocess.run(command, cwd=folder, env={**os.environ, "HOME": str(home)},
                            capture_output=True, text=True, timeout=120)
    path = out / f"{block}.spice"
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"xschem exited with {result.returncode}:\n{result.stdout[-800:]}{result.stderr[-800:]}")
    return path.read_text()


def instance_nets(text, block):
    rows = [line.split() for line in text.splitlines()]
    found = [words[1:-1] for words in rows if words and words[0].lower().startswith("x") and words[-1] == block]
    assert len(found) == 1, f"expected one instance of {block}, found {len(found)}"
    return found[0]


def check(block, views, folder):
    expected = ports(block)
    assert sorted(NETS[block]) == sorted(expected), f"case nets do not cover the ports {expected}"

    nets = instance_nets(xschem_netlist(block, views, folder), block)
    assert nets == [NETS[block][port] for port in expected], f"instance nets {nets} out of port order {expected}"

    pins = symbol_pins(views / f"{block}.sym")
    assert pins == expected, f"symbol pins {pins} differ from ports {expected}"


@pytest.mark.parametrize("block", sorted(NETS))
def test_symbol_matches_subcircuit(block, tmp_path):
    check(block, VIEWS, tmp_path)


@pytest.mark.parametrize("block", sorted(NETS))
def test_symbol_is_subcircuit(block):
    text = (VIEWS / f"{block}.sym").read_text()
    assert "type=subcircuit" in text
    assert f'format="@name @pinlist {block}"' in text


def faulty_symbol(block, fault, views):
    lines = (VIEWS / f"{block}.sym").read_text().splitlines()
    first, second = [index for index, line in enumerate(lines) if PIN.match(line)][:2]
    if fault == "swapped":
        lines[first], lines[second] = lines[second], lines[first]
    elif fault == "renamed":
        names = [PIN.match(lines[index]).group(1) for index in (first, second)]
        lines[first] = lines[first].replace(f"name={names[0]}", f"name={names[1]}")
        lines[second] = lines[second].replace(f"name={names[1]}", f"name={names[0]}")
    else:
        del lines[second]
    views.mkdir()
    (views / f"{block}.sym").write_text("\n".join(lines) + "\n")


# Swapping two pin lines reorders @pinlist, so the netlist itself must catch it. Swapping only the
# names keeps the netlist as it was, and that is left to the check of the symbol's pin order.
@pytest.mark.parametrize("fault, message", [("swapped", "instance nets"), ("missing", "instance nets"),
                                            ("renamed", "symbol pins")])
@pytest.mark.parametrize("block", sorted(NETS))
def test_faulty_symbol_fails(block, fault, message, tmp_path):
    views = tmp_path / "views"
    faulty_symbol(block, fault, views)
    with pytest.raises(AssertionError, match=message):
        check(block, views, tmp_path)
