import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import points_per_phase  # noqa: E402

VDD = 1.2
NAMES = ["clk", "ph1", "ph2", "ph1d", "ph2d"]


def high(time, start, stop):
    """1 where the time within a 1000 ns cycle lies in [start, stop) ns, the window may wrap."""
    phase = np.mod(time * 1e9, 1000.0)
    inside = (phase >= start) & (phase < stop) if start < stop else (phase >= start) | (phase < stop)
    return inside.astype(float) * VDD


def traces(ph2d_rise=520.5):
    """Four cycles on a 1 ns grid with five more points just after each ph2d rise; edges at x.5 ns."""
    grid = np.arange(0, 4000) * 1e-9
    extra = np.concatenate([cycle * 1e-6 + ph2d_rise * 1e-9 + np.arange(1, 6) * 1e-11 for cycle in range(4)])
    time = np.sort(np.concatenate([grid, extra]))
    return time, {
        "clk": high(time, 0.5, 500.5),
        "ph1": high(time, 5.5, 500.8),
        "ph1d": high(time, 6.0, 504.5),
        "ph2": high(time, 505.5, 1.5),
        "ph2d": high(time, ph2d_rise, 0.2),
    }


def test_profile_counts_each_window():
    time, waves = traces()
    table = points_per_phase.profile(time, waves, VDD / 2, 0.0, 3)
    assert table.shape == (3, 7)
    assert (table == [4, 1, 15, 485, 1, 4, 495]).all()


def test_profile_refuses_a_cycle_without_its_ph2d_edge():
    time, waves = traces()
    waves["ph2d"] = np.zeros_like(time)
    with pytest.raises(SystemExit):
        points_per_phase.profile(time, waves, VDD / 2, 0.0, 3)


def write(path, rows):
    np.savetxt(path, np.array(rows))
    return path


def test_read_columns_keeps_one_row_of_a_repeated_time(tmp_path):
    rows = [[t, v, t, v, t, v, t, v, t, v] for t, v in [(0, 0), (1e-9, 1), (1e-9, 1.1), (2e-9, 0)]]
    time, waves = points_per_phase.read_columns(write(tmp_path / "p.txt", rows), NAMES)
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(waves["ph2d"]) == [0, 1, 0]


def test_read_columns_refuses_time_that_runs_backwards(tmp_path):
    rows = [[t] * 10 for t in (0, 2e-9, 1e-9)]
    with pytest.raises(SystemExit):
        points_per_phase.read_columns(write(tmp_path / "p.txt", rows), NAMES)


def test_read_columns_refuses_missing_columns_or_file(tmp_path):
    rows = [[t] * 8 for t in (0, 1e-9)]
    with pytest.raises(SystemExit):
        points_per_phase.read_columns(write(tmp_path / "p.txt", rows), NAMES)
    with pytest.raises(SystemExit):
        points_per_phase.read_columns(tmp_path / "none.txt", NAMES)
