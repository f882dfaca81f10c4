# Deck runner tests
import pytest

from taiga import closed_loop, deck, ngspice


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n.param burst2=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    benches = tmp_path / "benches"
    benches.mkdir()
    path = benches / "reg.sp"
    path.write_text("Regulation\n.include ../spice/top.spice\n.include fixture.inc\n.param iload=200u burst2=0\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return path


def test_compose_makes_includes_absolute_and_restates_the_header_parameters(bench, tmp_path):
    text = deck.compose(bench, tmp_path / "header.spice", tmp_path / "cells.spice").splitlines()
    assert text[0] == "Regulation"
    assert f".include {tmp_path / 'spice/top.spice'}" in text
    assert f".include {tmp_path / 'benches/fixture.inc'}" in text
    assert text.index(".param burst2=1") > text.index(".param iload=200u burst2=0")
    assert text[-1] == ".end" and text.count(".end") == 1


def test_a_time_step_failure_runs_again_and_prints_the_figures(bench, monkeypatch, capsys):
    texts = []

    def run_log(text, folder, name):
        texts.append(text)
        if len(texts) == 1:
            raise ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 8e-07")
        return "valley              =  2.483235e+00 at=  3.155243e-07\nvout_v = 2.48324\n"

    monkeypatch.setattr(ngspice, "run_log", run_log)
    assert deck.main([str(bench)]) == 0
    assert ".option method=trap" in texts[1] and ".option method" not in texts[0]
    out = capsys.readouterr().out
    assert "valley = 2.483235e+00" in out and "vout_v = 2.48324" in out


def test_other_failures_and_silent_decks_fail(bench, monkeypatch):
    monkeypatch.setattr(ngspice, "run_log", lambda text, folder, name: "no figures here\n")
    assert deck.main([str(bench)]) == 1

    def broken(text, folder, name):
        raise ngspice.SimulationError("Error: unknown subckt")

    monkeypatch.setattr(ngspice, "run_log", broken)
    assert deck.main([str(bench)]) == 1


def test_a_closed_loop_without_the_cell_controller_runs_the_rtl(bench, tmp_path, monkeypatch):
    bench.write_text("Regulation\n.include ../spice/taiga_pump.spice\n.include fixture.inc\n.end\n")
    monkeypatch.setattr(closed_loop, "controller_lines", lambda netlist, header: ["* rtl controller"])
    print("netlist without taiga_ctrl")
    text = deck.compose(bench, tmp_path / "header.spice", tmp_path / "cells.spice").splitlines()
    assert text.index("* rtl controller") == text.index(f".include {tmp_path / 'spice/taiga_pump.spice'}") + 1
    assert text.index("* rtl controller") < text.index(f".include {tmp_path / 'benches/fixture.inc'}")


def test_a_closed_loop_with_the_cell_controller_is_unchanged(bench, tmp_path):
    bench.write_text("Regulation\n.include ../spice/taiga_pump.spice\n.include fixture.inc\n.end\n")
    (tmp_path / "cells.spice").write_text(".subckt taiga_ctrl VDD VSS clk rst_n dec burst2 en pre\n.ends\n")
    text = deck.compose(bench, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "d_cosim" not in text and "xtrtol" not in text
