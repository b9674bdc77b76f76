import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import wake_plot  # noqa: E402


def write(tmp_path, rows):
    path = tmp_path / "wake_waveform.txt"
    path.write_text("\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n")
    return path


def test_read_takes_each_vector_beside_its_own_time(tmp_path):
    rows = [[t, 0.5 + t, t, 1.8 * t, t, 1.8, t, 0.52] for t in (0.0, 1e-6)]
    wave = wake_plot.read(write(tmp_path, rows))
    assert wave["time"] == [0.0, 1e-6]
    assert wave["vout"] == [0.5, 0.5 + 1e-6]
    assert wave["ready"] == [0.0, 1.8e-6]
    assert wave["en"] == [1.8, 1.8]
    assert wave["vt"] == [0.52, 0.52]


def test_read_refuses_a_short_row(tmp_path):
    with pytest.raises(ValueError):
        wake_plot.read(write(tmp_path, [[0, 1, 0, 1, 0, 1, 0, 1], [1, 1, 1, 1, 1, 1]]))


def test_read_refuses_garbled_and_missing_files(tmp_path):
    path = tmp_path / "wake_waveform.txt"
    path.write_text("0 1 0 1 0 nan 0 1\n1 1 1 1 1 1 1 1\n")
    with pytest.raises(ValueError):
        wake_plot.read(path)
    with pytest.raises(OSError):
        wake_plot.read(tmp_path / "missing.txt")
