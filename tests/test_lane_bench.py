# Lane bench measurements

import subprocess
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


def source_points(path, name="Btxp"):
    """(time, volts) pairs of one transmitter side's pwl, as ngspice reads them."""
    text = Path(path).read_text()
    body = text.split(f"{name} ", 1)[1].split(")", 1)[0]
    body = body.replace("\n+", " ").split("pwl(time,", 1)[1]
    numbers = [float(word) for word in body.replace(",", " ").split()]
    return np.array(numbers).reshape(-1, 2)


def test_transmitter_levels_and_start(tmp_path):
    print("transmitter PWL holds each level for its UI and states its start")
    levels = [3, -1, 1, -3]
    path = bench.write_transmitter(tmp_path / "tx.sp", levels, 500e-12)
    assert bench.tx_start(path) == pytest.approx(500e-12)
    points = source_points(path)
    centres = 500e-12 + (np.arange(4) + 0.5) * bench.UI
    positive = np.interp(centres, points[:, 0], points[:, 1])
    assert positive == pytest.approx(0.55 + 0.075 * np.array(levels))
    negative = source_points(path, "Btxn")
    assert np.interp(centres, negative[:, 0], negative[:, 1]) == pytest.approx(
        0.55 - 0.075 * np.array(levels))
    assert "txp_src 0 V = pwl(time," in path.read_text()


def test_transmitter_start_must_be_stated(tmp_path):
    print("a transmitter file without its start fails")
    path = tmp_path / "tx.sp"
    path.write_text("* Far-end transmitter\nBtxp txp_src 0 V = 0.55\n")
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


def test_received_symbols_count_the_rises_asked_for():
    print("three clk2g rises pass when three words are asked for, and fail against four")
    levels = [-3, -1, 1, 3] * 6
    data = clocked_douts(levels)
    received, edges = bench.received_symbols(data, words=3)
    assert len(edges) == 3
    assert list(received[-8:]) == levels[-8:]
    with pytest.raises(spice.SimulationError):
        bench.received_symbols(data)


def test_transmitter_wave_matches_the_pwl_source(tmp_path):
    print("the far-end wave is half the PWL source's differential voltage, edge for edge")
    levels = [3, -1, 1, -3, 0]
    start, step = 300e-12, 0.25e-12
    time, wave = bench.transmitter_wave(levels, start, step, 800e-12)
    path = bench.write_transmitter(tmp_path / "tx.sp", levels, start)
    points = source_points(path)
    source = 2 * (np.interp(time, points[:, 0], points[:, 1]) - bench.COMMON_MODE)
    assert wave == pytest.approx(source / 2, abs=1e-9)
    centre = start + 2.5 * bench.UI
    assert np.interp(centre, time, wave) == pytest.approx(0.075)
    assert np.interp(start + bench.EDGE / 2, time, wave) == pytest.approx(0.1125)


def test_transmitter_start_puts_ck1_at_the_skew():
    print("the transmitter start puts ck1 a whole number of periods after the skew")
    ck1_pin, skew = 70e-12, 40e-12
    start = bench.transmitter_start(ck1_pin, skew)
    assert bench.LEAD <= start < bench.LEAD + bench.PERIOD
    cycles = (ck1_pin - (start + bench.EDGE / 2 + skew)) / bench.PERIOD
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    later = bench.transmitter_start(ck1_pin, skew + 10e-12)
    assert (start - later) % bench.PERIOD == pytest.approx(10e-12)


def ck1_wave(rise, step=0.25e-12, stop=1.5e-9):
    """ck1 at the pins: 10 ps edges, high for half of each period from rise on."""
    time = np.arange(0, stop, step)
    phase = (time - rise) % bench.PERIOD
    wave = np.clip(phase / 10e-12, 0, 1) - np.clip((phase - bench.PERIOD / 2) / 10e-12, 0, 1)
    return time, VDD * wave


@pytest.mark.parametrize("skew", [27.75e-12, 3e-12, 240e-12])
def test_ck1_skew_reads_back_the_placement(skew):
    print(f"ck1 placed {1e12 * skew:g} ps after a symbol reads back as {1e12 * skew:g} ps")
    ck1_pin = 67e-12
    start = bench.transmitter_start(ck1_pin, skew)
    time, wave = ck1_wave(ck1_pin - 5e-12)
    assert bench.ck1_skew(time, wave, start, VDD / 2) == pytest.approx(skew, abs=0.01e-12)


def test_ck1_skew_takes_the_rising_edge_and_fails_without_one():
    print("a falling ck1 is not read as its rise, and a stopped ck1 fails")
    time, wave = ck1_wave(100e-12)
    rise = bench.ck1_skew(time, wave, 500e-12, VDD / 2)
    fall = bench.ck1_skew(time, VDD - wave, 500e-12, VDD / 2)
    assert abs(rise - fall) == pytest.approx(bench.PERIOD / 2, abs=0.01e-12)
    with pytest.raises(ValueError):
        bench.ck1_skew(time, np.zeros_like(time), 500e-12, VDD / 2)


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


def test_lane_cut_short_fails(tmp_path):
    print("a lane transient that stopped before tstop fails")
    path = tmp_path / "lane.dat"
    time = np.arange(0, 5e-9, 1e-12)
    path.write_text("time v(x)\n" + "\n".join(f"{t:.6e} {0.1:.3f}" for t in time) + "\n")
    assert bench.read_lane(path, 4.9e-9)["time"][-1] == pytest.approx(time[-1])
    with pytest.raises(spice.SimulationError):
        bench.read_lane(path, 12e-9)


def test_channel_nodes_leave_out_ports_and_ground(tmp_path):
    path = tmp_path / "channel.sp"
    path.write_text("* two sections\n.subckt channel inp inn outp outn\n"
                    "R1 inp a 1\nL1 a outp 1n\nC1 a 0 1f\nR2 inn b 1\nL2 b outn 1n\n"
                    "K1 L1 L2 0.1\n.ends\n")
    assert bench.channel_nodes(path) == ["a", "b"]


def test_channel_nodes_of_the_committed_channel():
    nodes = bench.channel_nodes()
    assert "p31" in nodes and "n31" in nodes
    assert not {"inp", "inn", "outp", "outn", "0"} & set(nodes)


def test_channel_without_inner_nodes_fails(tmp_path):
    path = tmp_path / "channel.sp"
    path.write_text(".subckt channel inp inn outp outn\nR1 inp outp 1\n.ends\n")
    with pytest.raises(spice.SimulationError):
        bench.channel_nodes(path)
    with pytest.raises(FileNotFoundError):
        bench.channel_nodes(tmp_path / "missing.sp")


def code_word_sources(deck):
    """Source name and value expression of each line of a deck's code_word subcircuit."""
    lines = Path(deck).read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(".subckt code_word"))
    last = next(index for index, line in enumerate(lines) if line.startswith(".ends code_word"))
    sources = {}
    for line in lines[first + 1:last]:
        name, _, _, value = line.split(maxsplit=3)
        sources[name] = value.strip("{}")
    return sources


@pytest.mark.parametrize("deck", ["lane.sp", "lane_trim_op.sp"])
def test_code_word_drives_each_bit_and_its_complement(deck):
    print(f"code_word of {deck}: bit k of the word on b<k> and its complement on bb<k>")
    sources = code_word_sources(ROOT / "benches" / deck)
    assert sorted(sources) == sorted([f"Vb{bit}" for bit in range(8)]
                                     + [f"Vbb{bit}" for bit in range(8)])
    for code in range(256):
        for bit in range(8):
            level = (code >> bit) & 1
            scope = {"vdd": VDD, "code": code, "floor": np.floor}
            assert eval(sources[f"Vb{bit}"], scope) == pytest.approx(VDD * level)
            assert eval(sources[f"Vbb{bit}"], scope) == pytest.approx(VDD * (1 - level))


def test_code_word_is_the_same_in_both_decks():
    print("the lane and its trim operating point share one code_word")
    assert (code_word_sources(ROOT / "benches/lane.sp")
            == code_word_sources(ROOT / "benches/lane_trim_op.sp"))


def clock_sources(deck=ROOT / "benches/lane.sp"):
    """The lane's four phase sources, each joined onto one line."""
    sources = []
    joining = False
    for line in Path(deck).read_text().splitlines():
        if line.startswith("Bph"):
            sources.append(line)
            joining = True
        elif joining and line.startswith("+"):
            sources[-1] += " " + line[1:].strip()
        else:
            joining = False
    return sources


def test_clock_sources_match_the_bench_phases(tmp_path):
    print("the lane's behavioural phases follow PULSE phases 62.5 ps apart, ph3 inverted")
    sources = clock_sources()
    assert [line.split()[0] for line in sources] == ["Bph0", "Bph1", "Bph2", "Bph3"]
    pulses = ["Vref0 ref0 0 PULSE(0 {vdd} 0 10p 10p 115p 250p)",
              "Vref1 ref1 0 PULSE(0 {vdd} 62.5p 10p 10p 115p 250p)",
              "Vref2 ref2 0 PULSE(0 {vdd} 125p 10p 10p 115p 250p)",
              "Vref3 ref3 0 PULSE({vdd} 0 62.5p 10p 10p 115p 250p)"]
    loads = [f"R{name} {name} 0 1k" for name in
             ["ph0_src", "ph1_src", "ph2_src", "ph3_src", "ref0", "ref1", "ref2", "ref3"]]
    deck = tmp_path / "clocks.sp"
    deck.write_text("\n".join(["phases", ".param vdd=0.7", *sources, *pulses, *loads,
                               ".tran 0.5p 1n 0 0.5p", ".control", "run", "set wr_singlescale",
                               "set wr_vecnames", "wrdata clocks.dat v(ph0_src) v(ph1_src) "
                               "v(ph2_src) v(ph3_src) v(ref0) v(ref1) v(ref2) v(ref3)",
                               ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = spice.read_wrdata(tmp_path / "clocks.dat")
    assert data["time"][-1] == pytest.approx(1e-9)
    grid = np.arange(0, 1e-9, 0.25e-12)
    for phase in range(4):
        ours = np.interp(grid, data["time"], data[f"v(ph{phase}_src)"])
        reference = np.interp(grid, data["time"], data[f"v(ref{phase})"])
        assert np.max(np.abs(ours - reference)) < 1e-3
        print(f"  ph{phase} within 1 mV of its PULSE")

    # a phase moved by one edge time must show up
    shifted = np.interp(grid + 10e-12, data["time"], data["v(ref1)"])
    assert np.max(np.abs(np.interp(grid, data["time"], data["v(ph1_src)"]) - shifted)) > 0.3


def test_raw_offsets_bisect_round_the_predicted_offset(tmp_path, monkeypatch):
    print("each raw offset is searched round nominal + slope * delvtrand, tightly")
    asked = {}

    def threshold(header, cells, folder, word, volts, centre, span):
        asked[Path(folder).name] = (word, volts, centre, span)
        return centre + 0.05

    monkeypatch.setattr(bench.offset, "threshold_mv", threshold)
    mismatch, raw = bench.raw_offsets("h", "c", tmp_path, -1.0, 2.0)
    assert sorted(asked) == sorted(bench.training.SLICERS)
    for name, volts in mismatch.items():
        word, seen, centre, span = asked[name]
        assert word == bench.offset.ZERO_WORD and seen == volts
        assert centre == pytest.approx(2.0 - 1e3 * volts)
        assert span == pytest.approx(bench.RAW_MARGIN_MV + bench.RAW_SHARE * 1e3 * abs(volts))
        assert raw[name] == pytest.approx(-1e3 * volts + 0.05)

    # the slope's sign carries into the centre
    bench.raw_offsets("h", "c", tmp_path, 1.0, 2.0)
    name = max(mismatch, key=lambda key: abs(mismatch[key]))
    assert asked[name][2] == pytest.approx(2.0 + 1e3 * mismatch[name])


def test_raw_offsets_fail_when_a_search_fails(tmp_path, monkeypatch):
    print("a threshold search that finds nothing fails the raw offsets")

    def missing(*arguments):
        raise spice.SimulationError("no threshold")

    monkeypatch.setattr(bench.offset, "threshold_mv", missing)
    with pytest.raises(spice.SimulationError):
        bench.raw_offsets("h", "c", tmp_path, -1.0, 0.0)


def toggle_waves(periods, delays=(0.0, 0.0, 0.0, 0.0), stops=(None,) * 4, stop=6e-9,
                 step=1e-12):
    """Square waves on tog0..tog3, each with its own period, first rise and last edge."""
    time = np.arange(0, stop, step)
    data = {"time": time}
    for number, (period, delay, end) in enumerate(zip(periods, delays, stops)):
        # 10 ps edges, the first rise starting at 100 ps plus the delay
        rises = np.arange(100e-12 + delay, stop, period)
        if end is not None:
            rises = rises[rises + period / 2 + 10e-12 < end]
        points = [(0.0, 0.0)]
        for rise in rises:
            points += [(rise, 0.0), (rise + 10e-12, VDD),
                       (rise + period / 2, VDD), (rise + period / 2 + 10e-12, 0.0)]
        points.append((stop, 0.0))
        edges = np.array(points)
        data[f"v(tog{number})"] = np.interp(time, edges[:, 0], edges[:, 1])
    return data


def test_toggles_running_at_500_ps():
    print("four toggles at 500 ps, each at its own phase, all run")
    data = toggle_waves([500e-12] * 4, delays=(0.0, 62.5e-12, 125e-12, 187.5e-12))
    figures = bench.toggle_figures(data, 0.5e-9, VDD)
    assert figures["toggles_stopped"] == 0
    for number in range(4):
        assert figures[f"toggle{number}_period_ps"] == pytest.approx(500.0, abs=0.01)
        assert figures[f"toggle{number}_rises"] == 11
        print(f"  toggle {number}: {figures[f'toggle{number}_period_ps']:.2f} ps")


@pytest.mark.parametrize("period", [250e-12, 1000e-12, 530e-12])
def test_toggle_off_its_period_is_stopped(period):
    print(f"a toggle at {1e12 * period:.0f} ps counts as stopped, in either slot")
    for slot in (0, 3):
        periods = [500e-12] * 4
        periods[slot] = period
        figures = bench.toggle_figures(toggle_waves(periods), 0.5e-9, VDD)
        assert figures["toggles_stopped"] == 1
        assert figures[f"toggle{slot}_period_ps"] == pytest.approx(1e12 * period, rel=0.01)
        assert figures[f"toggle{3 - slot}_period_ps"] == pytest.approx(500.0, abs=0.01)


def test_toggle_that_stops_is_stopped():
    print("a toggle that stops midway or never rises counts as stopped")
    data = toggle_waves([500e-12] * 4, stops=(None, 3.0e-9, None, 0.2e-9))
    figures = bench.toggle_figures(data, 0.5e-9, VDD)
    assert figures["toggles_stopped"] == 2
    assert figures["toggle1_period_ps"] == pytest.approx(500.0, abs=0.01)
    assert figures["toggle1_rises"] == 5
    assert figures["toggle3_rises"] == 0
    assert figures["toggle3_period_ps"] == pytest.approx(1e12 * (data["time"][-1] - 0.5e-9))


def test_toggle_figures_refuse_missing_or_garbled_waves():
    print("a missing or garbled toggle wave fails")
    data = toggle_waves([500e-12] * 4)
    del data["v(tog2)"]
    with pytest.raises(spice.SimulationError):
        bench.toggle_figures(data, 0.5e-9, VDD)
    data = toggle_waves([500e-12] * 4)
    data["v(tog1)"][3000] = np.nan
    with pytest.raises(ValueError):
        bench.toggle_figures(data, 0.5e-9, VDD)


def test_each_phase_drives_its_own_toggle_to_its_pin():
    print("rx_afe hangs toggle k on phase k with pin tog k, and the lane writes the pins")
    afe = (ROOT / "circuits/rx_afe.sp").read_text()
    for number in range(4):
        assert f"xtog{number} ph{number} tog{number} vdd_demux vss clk_toggle" in afe
    header = afe.split("\n\n", 1)[0]
    assert "clk2g tog0 tog1 tog2 tog3" in header
    lane = (ROOT / "benches/lane.sp").read_text()
    assert "clk2g tog0 tog1 tog2 tog3" in lane
    written = lane.split("wrdata lane.dat", 1)[1].split("echo", 1)[0]
    assert all(f"v(tog{number})" in written for number in range(4))
