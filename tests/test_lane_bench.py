# Lane bench measurements

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import swetra_bench as bench  # noqa: E402
from swetra import prbs, spice  # noqa: E402

VDD = 0.7


def clocked_douts(levels, first_edge=300e-12, cycle=500e-12, step=1e-12):
    """dout and clk2g waveforms that carry the given symbols, eight a cycle."""
    cycles = len(levels) // 8
    time = np.arange(0, first_edge + (cycles - 0.75) * cycle, step)
    data = {"time": time}
    data["v(clk2g)"] = np.where(((time - first_edge) % cycle) < cycle / 2, VDD, 0.0)
    data["v(clk2g)"][time < first_edge - cycle / 2] = 0.0
    bits = prbs.symbol_bits(np.asarray(levels)).reshape(cycles, 16)
    for bit in range(16):
        wave = np.zeros_like(time)
        for index in range(cycles):
            # dout moves a quarter cycle after the fall, as demux2 launches it
            launch = first_edge + (index - 0.5) * cycle + 20e-12
            wave[time >= launch] = VDD * bits[index, bit]
        data[f"v(dout{bit})"] = wave
    return data


def test_transmitter_levels_and_start(tmp_path):
    print("transmitter PWL holds each level for its UI and states its start")
    levels = [3, -1, 1, -3]
    path = bench.write_transmitter(tmp_path / "tx.sp", levels, 500e-12)
    assert bench.tx_start(path) == pytest.approx(500e-12)
    positive_block = path.read_text().split("Vtxn")[0]
    numbers = [float(word) for line in positive_block.splitlines() if line.startswith("+ ")
               for word in line[2:].split() if word != ")"]
    points = np.array(numbers).reshape(-1, 2)
    centres = 500e-12 + (np.arange(4) + 0.5) * bench.UI
    positive = np.interp(centres, points[:, 0], points[:, 1])
    assert positive == pytest.approx(0.55 + 0.075 * np.array(levels))


def test_transmitter_start_must_be_stated(tmp_path):
    print("a transmitter file without its start fails")
    path = tmp_path / "tx.sp"
    path.write_text("* Far-end transmitter\nVtxp txp_src 0 0.55\n")
    with pytest.raises(ValueError):
        bench.tx_start(path)


def test_received_symbols_follow_dout_order():
    print("dout(2j) is the msb and dout(2j+1) the lsb of symbol j")
    levels = prbs.gray_symbols(prbs.prbs7(96))
    received, edges = bench.received_symbols(clocked_douts(levels))
    assert len(edges) == len(levels) // 8
    assert np.array_equal(received, levels)

    # swapping the pairs within each symbol must show up
    swapped = clocked_douts(levels)
    for j in range(8):
        swapped[f"v(dout{2 * j})"], swapped[f"v(dout{2 * j + 1})"] = (
            swapped[f"v(dout{2 * j + 1})"], swapped[f"v(dout{2 * j})"])
    wrong, _ = bench.received_symbols(swapped)
    assert not np.array_equal(wrong, levels)


def test_received_symbols_need_a_clock():
    print("a stopped clk2g fails")
    data = clocked_douts([3] * 16)
    data["v(clk2g)"] = np.zeros_like(data["time"])
    with pytest.raises(spice.SimulationError):
        bench.received_symbols(data)


def test_superposition_of_a_pulse():
    print("a one-UI rectangular pulse response rebuilds the levels")
    time = np.arange(0, 20 * bench.UI, 0.25e-12)
    response = np.where((time >= 2 * bench.UI) & (time < 3 * bench.UI), 0.12, 0.0)
    levels = np.array([3, -1, 1, -3, 3])
    grid, wave = bench.superpose(time, response, levels)
    samples = np.interp((np.arange(5) + 2.5) * bench.UI, grid, wave)
    assert samples == pytest.approx(0.04 * levels)


def test_thresholds_at_level_midpoints():
    print("thresholds sit midway between the medians of adjacent levels")
    levels = prbs.gray_symbols(prbs.prbs7(2 * 160))
    grid = np.arange(0, 170 * bench.UI, 0.25e-12)
    index = np.clip((grid / bench.UI).astype(int), 0, len(levels) - 1)
    gain = {-3: -0.15, -1: -0.04, 1: 0.06, 3: 0.13}
    wave = np.array([gain[level] for level in levels])[index]
    thresholds = bench.level_thresholds(grid, wave, levels, 0.5 * bench.UI)
    assert thresholds == pytest.approx([-0.095, 0.01, 0.095])
    flipped = bench.level_thresholds(grid, -wave, levels, 0.5 * bench.UI)
    assert flipped[0] > flipped[2]


def test_census_counts_transistors_per_block(tmp_path):
    print("the census counts transistors in each block and its local cells")
    cells = tmp_path / "cells.spice"
    cells.write_text("""* cells
.subckt stage in out vdd vss fins=1
Np out in vdd vdd pmos_lvt l=20n nfin={fins}
Nn out in vss vss nmos_lvt l=20n nfin={fins}
.ends stage
.subckt inverter_pair a y vdd vss
x1 a m vdd vss stage fins=2
x2 m y vdd vss stage
Nkeep y m vss vss nmos_lvt l=20n nfin=1
.ends inverter_pair
.subckt term p n
Rp p n 100
N1 p n p p nmos_rvt l=20n nfin=1
.ends term
""")
    assert bench.transistor_census(cells) == {"inverter_pair": 5, "term": 1}


def test_census_reads_nested_local_cells(tmp_path):
    print("a local cell nested inside its block counts the same as a flat one")
    cells = tmp_path / "cells.spice"
    cells.write_text("""* nested
.subckt buffer a y vdd vss
.subckt stage in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
.ends stage
x1 a m vdd vss stage  $ first of two stages
x2 m y vdd vss stage
Nkeep y m vss vss nmos_lvt l=20n nfin=1
.ends buffer
""")
    assert bench.transistor_census(cells) == {"buffer": 5}


def test_census_rejects_behavioural_or_empty_blocks(tmp_path):
    print("a behavioural source or a block without transistors fails")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt amp in out vss\nEgain out vss in vss 4\nN1 out in vss vss "
                     "nmos_lvt l=20n nfin=1\n.ends amp\n")
    with pytest.raises(spice.SimulationError):
        bench.transistor_census(cells)
    cells.write_text(".subckt load a\nCa a 0 1f\n.ends load\n")
    with pytest.raises(spice.SimulationError):
        bench.transistor_census(cells)
