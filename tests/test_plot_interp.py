# Interpolator plot input tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import plot_interp  # noqa: E402


def write_log(path, words):
    path.write_text("phase 0's interpolator walked\n  delays " + " ".join(words) + "\ncpu_s = 1\n")
    return path


def test_delays_of_a_walk(tmp_path):
    print("checking that the 65 delays of a walk are read in order")
    words = [f"{90 + 3.9 * setting:.1f}" for setting in range(65)]
    delays = plot_interp.walk_delays(write_log(tmp_path / "command.log", words))
    assert delays.size == 65
    assert delays[0] == pytest.approx(90.0) and delays[-1] == pytest.approx(339.6)


@pytest.mark.parametrize("words", [["1.0"] * 64, ["1.0"] * 64 + ["x"]])
def test_short_or_garbled_walk_fails(tmp_path, words):
    with pytest.raises(SystemExit):
        plot_interp.walk_delays(write_log(tmp_path / "command.log", words))


def test_log_without_delays_fails(tmp_path):
    (tmp_path / "command.log").write_text("cpu_s = 1\n")
    with pytest.raises(SystemExit):
        plot_interp.walk_delays(tmp_path / "command.log")
