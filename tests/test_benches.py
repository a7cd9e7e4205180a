import re
import tomllib
from pathlib import Path

import pytest

from amprect.benches import BENCHES, monitor_devices, mos_devices, render

ROOT = Path(__file__).resolve().parents[1]
RECTIFIER = [name for name in BENCHES if name.startswith("rectifier_")]
MONITOR = [name for name in BENCHES if name.startswith("supply_monitor_")]

FIGURES = {
    "rectifier_vout": ["vout_v", "ripple_mv", "h2_dbc", "pabs_dbm", "pabs_check_dbm"],
    "rectifier_sweep": ["pce_peak_pct", "vstress_v"],
    "rectifier_zin": ["rin_ohm", "cin_ff"],
    "rectifier_sens": ["p1v_dbm", "vout_v", "vout_final_v", "vout_error_pct"],
    "rectifier_read": ["p_read_dbm", "vout_v"],
    "rectifier_write": ["p_write_dbm", "vout_v"],
    "rectifier_vmax": ["p2v_dbm", "vout_v"],
    "rectifier_vmax_1meg": ["p2v_dbm", "vout_v"],
    "rectifier_sens_free": ["pabs_dbm", "vout_v", "vout_final_v"],
    "rectifier_body": ["gate_vss_v", "gate_vmid_v"],
}


@pytest.mark.parametrize("name", BENCHES)
def test_deck_shape(name):
    text = render(name)
    assert text.startswith(f"* {name}: ")
    assert "set num_threads=1" in text
    assert text.count(".control") == 1 and text.count(".endc") == 1
    assert text.rstrip().endswith(".end")
    assert not re.search(r"\bm=", text)


@pytest.mark.parametrize("name", RECTIFIER)
def test_deck_prints_its_figures(name):
    text = render(name)
    for figure in FIGURES[name]:
        assert f'echo "{figure} = $&' in text


@pytest.mark.parametrize("name", BENCHES)
def test_deck_names_no_model_or_cell_file(name):
    text = render(name)
    assert ".lib" not in text and ".include" not in text


def test_zin_takes_its_power_from_the_row():
    text = render("rectifier_zin")
    assert ".csparam target_dbm = {pin_dbm}" in text
    assert "let target_dbm" not in text


def test_vout_target_is_the_binding_point():
    assert "let target_dbm = -10" in render("rectifier_vout")


@pytest.mark.parametrize("name, load, target", [("rectifier_sens", "1e6", "1.0"), ("rectifier_read", "50e3", "1.0"),
                                                ("rectifier_write", "50e3", "1.6")])
def test_level_bench_holds_its_target(name, load, target):
    text = render(name)
    assert f"Rload vout 0 {load}" in text
    assert f"Vhold hold 0 {target}" in text
    assert "let run_limit = 8" in text and "let time_limit = 20e-6" in text
    assert "let vout_window = 0.005" in text
    # the last run opens the hold switch
    assert "let release = later_run" in text and text.count("alterparam release = $&release") == 2


@pytest.mark.parametrize("name", ["rectifier_vout", "rectifier_zin"])
def test_search_lengthens_a_repeated_run(name):
    text = render(name)
    assert "let run_time = 2*run_time" in text
    # a step of A clears the repeat before the next run
    assert text.index("let repeat = 1") < text.index("let repeat = 0\n    let x = 20*log10(amp)")


def test_sweep_starts_every_node_of_a_point():
    text = render("rectifier_sweep")
    for node in ("rfp", "rfn", "xdut.xs1.n1", "xdut.xs1.n2", "xdut.xs2.n1", "xdut.xs2.n2"):
        assert re.search(rf"\.ic .*v\({re.escape(node)}\)=", text)


def test_sweep_reaches_below_from_its_first_point():
    # the extra point under the range starts from the settled first point, not from the top of the sweep
    low = render("rectifier_sweep").split("if pabs_min > low_dbm", 1)[1].split("else", 1)[0]
    for name in ("vout_next = vout_first", "vmid_next = vmid_first", "s1_n1_ic = s1_n1_ic_first"):
        assert name in low


@pytest.mark.parametrize("name", RECTIFIER)
def test_every_transient_keeps_to_the_ceiling(name):
    text = render(name)
    ceiling = BENCHES[name]["ceiling"]
    assert f"let ceiling = period/{ceiling}" in text
    assert text.count("tran $&tstep $&run_time $&tstart $&ceiling") == text.count("tran ")
    assert "let tstep = period/64" in text


@pytest.mark.parametrize("name", ["rectifier_vout", "rectifier_zin", "rectifier_sens", "rectifier_read",
                                  "rectifier_write", "rectifier_sweep"])
def test_signed_benches_print_their_cost_on_every_exit(name):
    text = render(name).split(".control", 1)[1]
    exits = text.count("quit 1") + 1
    assert text.count('echo "transients = $&') == exits
    assert text.count('echo "simulated_us = $&microseconds"') == exits


# supply monitor

def monitor_bench(name):
    config = tomllib.loads((ROOT / "signoff/supply_monitor.toml").read_text())
    return next(bench for bench in config["bench"] if bench["deck"] == f"benches/{name}.sp")


@pytest.mark.parametrize("name", MONITOR)
def test_monitor_transients_keep_to_their_ceilings(name):
    text = render(name)
    steps = re.findall(r"^tran (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    assert steps and len(steps) == text.count("\ntran ")
    for step, stop, start, ceiling in steps:
        assert step == ceiling
        assert float(ceiling) in (BENCHES[name]["ceiling"], BENCHES[name].get("ramp_ceiling"))
    assert text.count("let transients = transients + 1") == len(steps)
    assert text.count('echo "transients = $&transients"') == 1
    assert text.count('echo "simulated_us = $&microseconds"') == 1


@pytest.mark.parametrize("name", MONITOR)
def test_monitor_post_reads_what_the_deck_writes(name):
    written = set(re.findall(r"^wrdata (\S+)", render(name), re.M))
    read = set(re.findall(r"\$SIGNOFF_DIR/(\S+)", monitor_bench(name)["post"]))
    assert written == read


def test_step_levels_straddle_the_flags():
    levels = BENCHES["supply_monitor_step"]["levels"]
    assert min(levels) < 1.0
    assert any(1.0 < level < 1.6 for level in levels)
    assert max(levels) > 1.6
    assert BENCHES["supply_monitor_step"]["ramp_top"] > max(levels)


@pytest.mark.parametrize("name", MONITOR)
def test_monitor_benches_start_the_divider_at_0v(name):
    nodesets = re.findall(r"^\.nodeset (.+)$", render(name), re.M)
    assert len(nodesets) == 1
    assert sorted(nodesets[0].split()) == sorted(f"v(xdut.{node})=0"
                                                 for node in ("tap_read", "tap_write", "hyst_read", "hyst_write"))


def test_dip_levels_holds_and_window():
    settings = BENCHES["supply_monitor_dip"]
    text = render("supply_monitor_dip")
    levels = [float(level) for level in re.findall(r"^alterparam low = (\S+)$", text, re.M)]
    holds = [float(hold) for hold in re.findall(r"^alterparam hold = (\S+)$", text, re.M)]
    stops = [float(stop) for _, stop in re.findall(r"^tran (\S+) (\S+) 0 ", text, re.M)]
    assert levels == [1.3, 0.6]
    assert holds == [20e-6, 10e-6]
    assert 1.0 < levels[0] < 1.6 and levels[1] < 0.8
    for hold, stop in zip(holds, stops):
        assert stop == pytest.approx(settings["settle"] + 2 * settings["edge"] + hold + settings["after"])
    post = monitor_bench("supply_monitor_dip")["post"]
    assert float(re.search(r"--after (\S+)", post).group(1)) == settings["after"]
    assert post.index("dip_1v3.dat") < post.index("dip_0v6.dat")


def test_overvoltage_covers_every_mos():
    from amprect.sizing.supply_monitor import netlist
    text = render("supply_monitor_overvoltage")
    rendered = netlist()
    cells = {"supply_monitor_comparator": 2, "supply_monitor_flag": 2}
    count = 0
    for block in rendered.split(".subckt ")[1:]:
        name = block.split()[0]
        mos = len(re.findall(r"^X\S+ .* sky130_fd_pr__[np]fet_", block, re.M))
        count += mos * cells.get(name, 1)
    assert len(monitor_devices()) == count
    assert text.count("_gs = ") == text.count("_gd = ") == text.count("_ds = ") == count


FLAT = """
.subckt inner A B VDD
Xn A B VDD VDD sky130_fd_pr__nfet_01v8 w=1 l=1
Xp B n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends inner
.subckt top VDD VSS OUT
Xone OUT mid VDD inner
Xr mid VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends top
"""


def test_flattened_terminals():
    devices = mos_devices(FLAT, "top", {"VDD": "v(vdd)", "VSS": "0", "OUT": "v(out)"})
    assert devices == [
        {"name": "one_n", "d": "v(out)", "g": "v(xdut.mid)", "s": "v(vdd)"},
        {"name": "one_p", "d": "v(xdut.mid)", "g": "v(xdut.xone.n)", "s": "v(vdd)"},
    ]
