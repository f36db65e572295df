import pytest

from traclk.waveform import WaveformError, read_wrdata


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
