import pytest

import numpy as np

from traclk.waveform import SimulationError, WaveformError, check_log, read_raw, read_wrdata


def write(path, text):
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    data = read_wrdata(write(tmp_path / "ok.txt", " time v(r0) i(vdd)\n 0 0.1 -1e-3\n 1e-9 1.7 -2e-3\n"))
    assert list(data) == ["time", "v(r0)", "i(vdd)"]
    assert data["v(r0)"][1] == pytest.approx(1.7)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(write(tmp_path / "empty.txt", ""))


def test_garbled_row_fails(tmp_path):
    with pytest.raises(WaveformError, match="not a number"):
        read_wrdata(write(tmp_path / "bad.txt", "time v(a)\n0 0\n1e-9 abc\n"))


def test_short_row_fails(tmp_path):
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(write(tmp_path / "short.txt", "time v(a) v(b)\n0 0 0\n1e-9 1\n"))


def test_file_without_header_fails(tmp_path):
    with pytest.raises(WaveformError, match="not time"):
        read_wrdata(write(tmp_path / "nohead.txt", "0 0\n1e-9 1\n"))


def test_time_must_increase(tmp_path):
    with pytest.raises(WaveformError, match="increase"):
        read_wrdata(write(tmp_path / "back.txt", "time v(a)\n0 0\n1e-9 1\n0.5e-9 1\n"))


def test_repeated_column_fails(tmp_path):
    with pytest.raises(WaveformError, match="more than once"):
        read_wrdata(write(tmp_path / "twice.txt", "time v(a) V(A)\n0 0 0\n1e-9 1 1\n"))


def test_log_with_ic_on_missing_node_fails():
    log = ("Warning : IC on non-existent node - xtraclk.vctlr, ignored\n"
           "   Please check line .ic v(xtraclk.vctlr)=0.9\n\nNo. of Data Rows : 3014\n")
    with pytest.raises(SimulationError, match="non-existent"):
        check_log(log, "loop.sp")
    with pytest.raises(SimulationError, match="non-existent"):
        check_log("Warning : Nodeset on non-existent node - bogus, ignored\n")


def test_log_with_error_fails():
    with pytest.raises(SimulationError, match="no such vector"):
        check_log("Error: no such vector v(fbb)\n")
    with pytest.raises(SimulationError, match="too small"):
        check_log("doAnalyses: TRAN:  Timestep too small; time = 1.2e-07\n")


def test_clean_log_passes():
    check_log("Note: No compatibility mode selected!\n\nNo. of Data Rows : 3014\n"
              "Total analysis time (seconds) = 12.7803\n")


def raw(path, names, rows, flags="real", points=None, cut=0):
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values[:len(values) - cut])
    return path


def test_reads_binary_raw(tmp_path):
    data = read_raw(raw(tmp_path / "ok.raw", ["time", "v(A)", "v(x1.b)"], [[0, 0.1, 1.0], [1e-9, 1.7, -2.0]]))
    assert list(data) == ["time", "v(a)", "v(x1.b)"]
    assert data["v(a)"][1] == pytest.approx(1.7)
    assert data["v(x1.b)"][0] == pytest.approx(1.0)


def test_raw_faults_fail(tmp_path):
    rows = [[0, 0.1], [1e-9, 1.7]]
    with pytest.raises(WaveformError, match="missing"):
        read_raw(tmp_path / "absent.raw")
    with pytest.raises(WaveformError, match="values where"):
        read_raw(raw(tmp_path / "cut.raw", ["time", "v(a)"], rows, cut=8))
    with pytest.raises(WaveformError, match="only real"):
        read_raw(raw(tmp_path / "complex.raw", ["time", "v(a)"], rows, flags="complex"))
    with pytest.raises(WaveformError, match="more than once"):
        read_raw(raw(tmp_path / "twice.raw", ["time", "v(a)", "V(a)"], [[0, 1, 1], [1e-9, 2, 2]]))
    with pytest.raises(WaveformError, match="increase"):
        read_raw(raw(tmp_path / "back.raw", ["time", "v(a)"], [[1e-9, 0], [0, 1]]))
    with pytest.raises(WaveformError, match="no binary"):
        (tmp_path / "head.raw").write_text("Title: test\nFlags: real\n")
        read_raw(tmp_path / "head.raw")
