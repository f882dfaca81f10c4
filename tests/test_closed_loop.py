# Closed-loop point tests
import os

import pytest

from taiga import closed_loop, ngspice

CELL_CONTROLLER = ".subckt taiga_ctrl VDD VSS clk rst_n dec burst2 en pre\nXpre pre released VDD VSS sg13g2_inv_1\n.ends\n"


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    for name, text in (("HEADER", ".option seed=1 method=gear reltol=1e-3\n"), ("NETLIST", CELL_CONTROLLER)):
        (tmp_path / name.lower()).write_text(text)
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


@pytest.fixture
def rtl_build(tmp_path, monkeypatch):
    """A built RTL library and a kit with standard cells, both stand-ins in tmp_path."""
    library = tmp_path / "build/taiga_ctrl_cosim.so"
    library.parent.mkdir()
    sources = []
    for name in ("taiga_ctrl.sv", "taiga_ctrl_cosim.sv"):
        sources.append(tmp_path / name)
        sources[-1].write_text("module m; endmodule\n")
        os.utime(sources[-1], (1000, 1000))
    library.write_bytes(b"\x7fELF")
    cells = tmp_path / "kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n"
                     "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n\n.ends\n")
    cell_netlist = tmp_path / "taiga_ctrl.spice"
    cell_netlist.write_text(".subckt taiga_ctrl VDD VSS clk rst_n dec burst2 en pre\n"
                            + "".join(f"Xn{index} n{index} clk VDD VSS sg13g2_inv_1\n" for index in range(5)) + ".ends\n")
    rtl_netlist = tmp_path / "taiga_ctrl_rtl.spice"
    rtl_netlist.write_text(".subckt taiga_ctrl VDD VSS clk rst_n dec burst2 en pre\nXclk clk_n clk VDD VSS sg13g2_inv_1\n"
                           "xdraws taiga_ctrl_draws\nxreleased start_d taiga_ctrl_start\n"
                           "alogic [clk_n] [en_d] taiga_ctrl_logic\n.ends\n"
                           ".subckt taiga_ctrl_start start_d\nc5 net5 0 10f\n.ends\n")
    monkeypatch.setattr(closed_loop, "COSIM", library)
    monkeypatch.setattr(closed_loop, "COSIM_SOURCES", tuple(sources))
    monkeypatch.setattr(closed_loop, "CELL_NETLIST", cell_netlist)
    monkeypatch.setattr(closed_loop, "RTL_NETLIST", rtl_netlist)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return library, cells


def netlist_and_header(tmp_path, netlist_text, header_text=".option seed=1 method=gear reltol=1e-3 rshunt=1e12\n"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    return netlist, header


def test_a_netlist_with_the_cell_controller_gets_no_rtl_lines(tmp_path, rtl_build):
    netlist, header = netlist_and_header(tmp_path, "* cells\n.SUBCKT taiga_ctrl VDD VSS clk rst_n dec burst2 en pre\n.ends\n")
    print("cell controller in the netlist")
    assert closed_loop.controller_lines(netlist, header) == []


def test_a_netlist_without_the_cell_controller_gets_the_rtl(tmp_path, rtl_build):
    library, cells = rtl_build
    netlist, header = netlist_and_header(tmp_path, ".subckt taiga_ctrl_old VDD VSS\n.ends\n.subckt clkgen VDD VSS\n.ends\n")
    lines = closed_loop.controller_lines(netlist, header)
    print("\n".join(lines))
    assert lines[0] == f".include {cells}"
    assert lines[1] == f".include {closed_loop.RTL_NETLIST}"
    assert lines[2] == f'.model taiga_ctrl_logic d_cosim simulation="{library}" delay={closed_loop.COSIM_DELAY}'
    assert lines[3] == ".subckt taiga_ctrl_draws"
    assert lines[-3:] == [".control", "set xtrtol=7", ".endc"]


def test_the_rtl_makes_up_the_mismatch_draws_of_the_cells_it_leaves_out(tmp_path, rtl_build):
    netlist, header = netlist_and_header(tmp_path, "")
    lines = closed_loop.controller_lines(netlist, header)
    body = lines[lines.index(".subckt taiga_ctrl_draws") + 1:lines.index(".ends taiga_ctrl_draws")]
    print(f"{len(body)} resistors")
    # ten transistors in the cells, two in the RTL
    assert sum(line.count("agauss(") for line in body) == 8 * closed_loop.MOS_DRAWS
    assert all(line.split()[1:3] == ["draw", "0"] for line in body)


def test_draw_lines_split_the_draws_and_keep_an_empty_cell_valid():
    lines = closed_loop.draw_lines(2 * closed_loop.DRAWS_PER_LINE + 5)
    counts = [line.count("agauss(") for line in lines]
    assert counts == [0, 0, closed_loop.DRAWS_PER_LINE, closed_loop.DRAWS_PER_LINE, 5, 0]
    assert closed_loop.draw_lines(0) == [".subckt taiga_ctrl_draws", "rdraw draw 0 1e15", ".ends taiga_ctrl_draws"]


def test_transistors_are_counted_through_the_cells():
    text = (".subckt inv Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u\nXP0 Y A VDD VDD sg13_lv_pmos w=1u\n.ends\n"
            ".subckt pair A Y VDD VSS\nX1 m A VDD VSS inv\nX2 Y m VDD VSS inv\nXH Y A VSS VSS sg13_hv_nmos w=1u\n.ends\n"
            ".subckt TOP A Y VDD VSS\nX1 A m VDD VSS pair\nX2 m Y VDD VSS pair\nr1 A 0 1k\n.ends\n")
    assert closed_loop.transistors(text, "TOP") == 10
    with pytest.raises(ngspice.SimulationError, match="nand"):
        closed_loop.transistors(text + ".subckt bad A\nX1 A b nand\n.ends\n", "bad")


def test_a_missing_cell_netlist_fails(tmp_path, rtl_build):
    closed_loop.CELL_NETLIST.unlink()
    netlist, header = netlist_and_header(tmp_path, "")
    with pytest.raises(ngspice.SimulationError, match="make ctrl"):
        closed_loop.controller_lines(netlist, header)


def test_the_rtl_keeps_the_headers_trtol(tmp_path, rtl_build):
    netlist, header = netlist_and_header(tmp_path, "", ".option seed=1 trtol=3 method=gear\n.options TRTOL=2.5\n")
    print("header sets trtol twice, the last one counts")
    assert "set xtrtol=2.5" in closed_loop.controller_lines(netlist, header)


def test_a_missing_rtl_library_fails(tmp_path, rtl_build):
    library, _ = rtl_build
    library.unlink()
    netlist, header = netlist_and_header(tmp_path, "")
    with pytest.raises(ngspice.SimulationError, match="make cosim"):
        closed_loop.controller_lines(netlist, header)


def test_an_rtl_library_older_than_its_sources_fails(tmp_path, rtl_build):
    library, _ = rtl_build
    os.utime(library, (500, 500))
    netlist, header = netlist_and_header(tmp_path, "")
    with pytest.raises(ngspice.SimulationError, match="older than taiga_ctrl.sv, taiga_ctrl_cosim.sv"):
        closed_loop.controller_lines(netlist, header)


def test_missing_standard_cells_fail(tmp_path, rtl_build, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    netlist, header = netlist_and_header(tmp_path, "")
    with pytest.raises(ngspice.SimulationError, match="standard cells"):
        closed_loop.controller_lines(netlist, header)


def test_the_rtl_goes_after_the_top_and_before_the_fixture(tmp_path, rtl_build):
    netlist, header = netlist_and_header(tmp_path, "")
    lines = closed_loop.deck(closed_loop.Point(), header, netlist).splitlines()
    top = lines.index(f".include {closed_loop.ROOT / 'spice/taiga_pump.spice'}")
    model = next(index for index, line in enumerate(lines) if line.startswith(".model taiga_ctrl_logic d_cosim"))
    fixture = lines.index(f".include {closed_loop.ROOT / 'benches/closed_loop.inc'}")
    assert top < model < fixture


def test_a_failed_rtl_load_fails_the_run():
    log = ("Cannot open shared library /x/taiga_ctrl_cosim.so: file too short\n"
           "Instance: a.xdut.xctrl.alogic   Message: d_cosim failed to load simulation binary /x/taiga_ctrl_cosim.so.\n")
    for line in log.splitlines():
        assert ngspice.FAILURE.search(line)
    assert ngspice.FAILURE.search("Warning: mismatched XSPICE/co-simulator input counts: 4/5.")


def test_deck_sets_the_point_after_the_fixture(tmp_path):
    netlist, header = netlist_and_header(tmp_path, CELL_CONTROLLER)
    text = closed_loop.deck(closed_loop.Point(code=24, vdd=1.08, temp=-40, iload=0.0, start_v=2.51), header, netlist)
    lines = text.splitlines()
    assert lines.index(".param code=24 vdd=1.08 iload=0.0 tstop=4e-07 tsettle=1e-07 vout0=2.51") > max(
        index for index, line in enumerate(lines) if line.endswith("window.inc"))
    assert ".temp -40" in lines and lines[-1] == ".end"


def test_time_step_failure_is_retried_at_the_fixture_charge_tolerance(signoff_environment, monkeypatch):
    decks = []

    def run_log(deck, folder, name):
        decks.append(deck)
        if len(decks) == 1:
            raise ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 8e-08")
        return "vout_v = 2.5\nripple_mv = 40.0\nefficiency_pct = 52.0\npin_uw = 960.0\nbursts_n = 10\n"

    monkeypatch.setattr(ngspice, "run_log", run_log)
    assert closed_loop.measure(closed_loop.Point())["vout_v"] == 2.5
    assert ".option method=gear\n.param tprint=2n\n.option chgtol=1e-14\n.end" in decks[0]
    assert ".option method=gear\n.param tprint=2n\n.option chgtol=1e-15\n.end" in decks[1]


def test_last_attempts_tighten_the_tolerance(signoff_environment, monkeypatch):
    names = []

    def run_log(deck, folder, name):
        names.append((name, deck))
        if len(names) < len(closed_loop.ATTEMPTS):
            raise ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 1.4e-07")
        return "vout_v = 2.5\nripple_mv = 40.0\nefficiency_pct = 52.0\npin_uw = 960.0\nbursts_n = 10\n"

    monkeypatch.setattr(ngspice, "run_log", run_log)
    print("stopping every attempt but the last")
    assert closed_loop.measure(closed_loop.Point())["vout_v"] == 2.5
    name, deck = names[-1]
    assert name.endswith("_gear2n_reltol1e-4")
    assert ".option method=gear\n.param tprint=2n\n.option reltol=1e-4\n.end" in deck


def test_other_failures_are_not_retried(signoff_environment, monkeypatch):
    calls = []

    def run_log(deck, folder, name):
        calls.append(name)
        return "ripple_mv = 40.0\n"

    monkeypatch.setattr(ngspice, "run_log", run_log)
    with pytest.raises(ngspice.SimulationError, match="no value"):
        closed_loop.measure(closed_loop.Point())
    assert len(calls) == 1


def test_missing_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_HEADER"):
        closed_loop.measure(closed_loop.Point())


def fake_loop(threshold_v, decay_v_per_ns=0.000012, tstop_ns=1500):
    """A loop whose first burst comes when VOUT, decaying from the start, reaches the threshold."""
    starts = []

    def measure(point):
        starts.append(point.start_v)
        wait_ns = (point.start_v - threshold_v) / decay_v_per_ns
        if wait_ns > tstop_ns:
            return {"vout_end_v": point.start_v - tstop_ns * decay_v_per_ns}
        burst_ns = max(wait_ns, 0) + 20
        return {"vout_end_v": threshold_v, "first_burst_ns": burst_ns, "vout_v": min(point.start_v, threshold_v)}

    return measure, starts


def test_first_valley_from_above_the_threshold_takes_one_run(monkeypatch):
    measure, starts = fake_loop(2.52)
    monkeypatch.setattr(closed_loop, "measure", measure)
    assert closed_loop.first_valley(closed_loop.Point(iload=0.0), 2.525) == 2.52
    assert starts == [2.525]


def test_first_valley_moves_up_from_a_start_below_the_threshold(monkeypatch):
    measure, starts = fake_loop(2.53)
    monkeypatch.setattr(closed_loop, "measure", measure)
    assert closed_loop.first_valley(closed_loop.Point(iload=0.0), 2.51) == 2.53
    assert starts == pytest.approx([2.51, 2.525, 2.54])


def test_first_valley_bisects_after_a_start_far_above(monkeypatch):
    measure, starts = fake_loop(2.47)
    monkeypatch.setattr(closed_loop, "measure", measure)
    assert closed_loop.first_valley(closed_loop.Point(iload=0.0), 2.51) == 2.47
    assert len(starts) <= 8


def test_first_valley_starts_above_a_bracket_too_narrow_to_bisect(monkeypatch):
    # The no-burst run ends 0.3 mV above the threshold, so every start between it and the last start below
    # would burst at once.
    measure, starts = fake_loop(2.5, tstop_ns=500)
    monkeypatch.setattr(closed_loop, "measure", measure)
    assert closed_loop.first_valley(closed_loop.Point(iload=0.0), 2.4995, up_v=0.0068) == 2.5
    assert starts == pytest.approx([2.4995, 2.5063, 2.5013])


def test_first_valley_gives_up_after_its_count(monkeypatch):
    monkeypatch.setattr(closed_loop, "measure", lambda point: {"vout_end_v": 2.6})
    with pytest.raises(ngspice.SimulationError, match="no valley"):
        closed_loop.first_valley(closed_loop.Point(iload=0.0), 2.51)
