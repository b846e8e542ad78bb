# ngspice runner and data reader

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from swetra.spice import SimulationError, figures, need, read_vectors, read_wrdata  # noqa: E402


def test_wrdata_columns_by_name(tmp_path):
    print("wrdata columns come back by name with the repeated breakpoint dropped")
    path = tmp_path / "data.dat"
    path.write_text("time v(a) i(vdd)\n0 0.1 -1e-3\n1e-12 0.2 -2e-3\n1e-12 0.2 -2e-3\n"
                    "2e-12 0.4 -3e-3\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(a)", "i(vdd)"]
    assert np.array_equal(data["time"], [0, 1e-12, 2e-12])
    assert np.array_equal(data["v(a)"], [0.1, 0.2, 0.4])
    assert data["i(vdd)"][-1] == pytest.approx(-3e-3)


def test_wrdata_missing_or_garbled_fails(tmp_path):
    print("a missing, short or garbled wrdata file fails")
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.dat")
    short = tmp_path / "short.dat"
    short.write_text("time v(a)\n0 1\n")
    with pytest.raises(SimulationError):
        read_wrdata(short)
    ragged = tmp_path / "ragged.dat"
    ragged.write_text("time v(a)\n1 2 3\n4 5 6\n")
    with pytest.raises(SimulationError):
        read_wrdata(ragged)
    text = tmp_path / "text.dat"
    text.write_text("time v(a)\n0 x\n1 y\n")
    with pytest.raises(ValueError):
        read_wrdata(text)


def test_figures_and_need():
    print("figures read 'name = number' lines, and a missing one fails")
    log = "gain_db = -4.03\nnoise = 1e-3\ntd = 7.8e-12 targ= 2e-11\nlast = 1\nlast = 2\n"
    values = figures(log)
    assert values == {"gain_db": -4.03, "noise": 1e-3, "last": 2.0}
    assert need(values, "gain_db", "last") == [-4.03, 2.0]
    with pytest.raises(SimulationError):
        need(values, "td")

def test_vectors_parses_complex_and_real(tmp_path):
    print("AC and transient vector files parse")
    path = tmp_path / "gain"
    path.write_text("1e6 0.5 -0.1\n2e6 0.4 -0.2\n")
    freq, (gain,) = read_vectors(path, 1, complex_values=True)
    assert freq.tolist() == [1e6, 2e6]
    assert gain[1] == pytest.approx(0.4 - 0.2j)
    path.write_text("0 1 0 2\n1 3 1 4\n")
    _, (first, second) = read_vectors(path, 2)
    assert first.tolist() == [1, 3] and second.tolist() == [2, 4]


def test_vectors_rejects_missing_and_garbled(tmp_path):
    print("missing, garbled, short and mismatched vector files fail")
    with pytest.raises(SimulationError):
        read_vectors(tmp_path / "absent", 1)
    path = tmp_path / "garbled"
    path.write_text("1e6 0.5 oops\n2e6 0.4 -0.2\n")
    with pytest.raises(SimulationError):
        read_vectors(path, 1, complex_values=True)
    path.write_text("1e6 0.5 -0.1\n2e6 0.4 -0.2\n")
    with pytest.raises(SimulationError):
        read_vectors(path, 2, complex_values=True)
    path.write_text("0 1 5 2\n1 3 1 4\n")
    with pytest.raises(SimulationError):
        read_vectors(path, 2)
