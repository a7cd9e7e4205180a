import re

import pytest

from amprect.benches import BENCHES, render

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


@pytest.mark.parametrize("name", BENCHES)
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


@pytest.mark.parametrize("name", BENCHES)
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
