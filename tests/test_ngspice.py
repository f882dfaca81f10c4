# ngspice output reading tests
import pytest

from taiga import ngspice

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vout_v              =  2.496000e+00 at=  1.400000e-06
ripple_mv = 41.5
vout_v = 2.501
"""


def test_last_value_of_each_wanted_name():
    assert ngspice.figures(LOG, ["vout_v", "ripple_mv"]) == {"vout_v": 2.501, "ripple_mv": 41.5}


def test_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="efficiency"):
        ngspice.figures(LOG, ["vout_v", "efficiency_pct"])


@pytest.mark.parametrize("text", ["vout_v = failed", "vout_v = nan", "vout_v = 2.5e+00,", ""])
def test_garbled_figure_fails(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.figures(text, ["vout_v"])


def test_failed_run_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("broken deck\n.include no_such_file.sp\n.tran 1n 2n\n.end\n", tmp_path, "broken", ["x"])


def test_simple_run_gives_its_figure(tmp_path):
    deck = "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.op\n.control\nrun\nlet half = v(b)\necho \"tap_v = $&half\"\n.endc\n.end\n"
    assert ngspice.run(deck, tmp_path, "divider", ["tap_v"]) == {"tap_v": pytest.approx(1.5)}
