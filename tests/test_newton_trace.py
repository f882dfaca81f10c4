# Newton trace report tests
import numpy

from taiga import newton_trace


def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + numpy.array(rows, dtype=numpy.float64).tobytes())


def test_raw_file_is_read_by_name(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(a)", "v(b)"], [[0, 1.0, 2.0], [1e-9, 1.5, 2.5]])
    names, values = newton_trace.read_raw(tmp_path / "run.raw")
    assert names == ["time", "v(a)", "v(b)"]
    assert values[1].tolist() == [1e-9, 1.5, 2.5]


def test_report_names_the_diverging_node_and_stops_at_nan(tmp_path, capsys):
    write_raw(tmp_path / "run.raw", ["time", "v(a)", "v(latch)"], [[0, 1.2, 0.3], [1e-9, 1.1, 0.31]])
    accepted = [0.0, 1.1, 0.31]
    iterates = [accepted, [0.0, 1.1, -3.6], [0.0, 1.1, 347.0], [0.0, numpy.nan, numpy.nan], [0.0, numpy.nan, numpy.nan]]
    numpy.savez(tmp_path / "trace.npz", times=numpy.array([1e-9] + [1.2e-9] * 5),
                solutions=numpy.array([accepted] + iterates))
    newton_trace.report(tmp_path / "trace.npz", tmp_path / "run.raw", moves=1)
    printed = capsys.readouterr().out
    print(printed)
    assert "next attempt 1.200000000e-09" in printed
    assert "v(latch): -3.6 (accepted 0.31)" in printed and "v(latch): 347" in printed
    assert "iterate 3: 2 NaN" in printed and "iterate 4" not in printed
