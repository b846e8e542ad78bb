#!/usr/bin/env python3
# Swetra sign-off benches

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from swetra import measure, prbs, spice  # noqa: E402
import clocking  # noqa: E402
import frontend  # noqa: E402
import slicer  # noqa: E402

UI = 62.5e-12
PERIOD = 4 * UI
BIT_RATE = 2 / UI
SYMBOLS = 160
TAIL_SYMBOLS = 24
COMMON_MODE = 0.55
LEVEL_STEP = 0.075
EDGE = 10e-12
LEAD = 0.6e-9
SKIP = 32
BEHAVIOURAL = ("a", "b", "e", "f", "g", "h", "s", "w")
FULL_POSITIVE = 255
FULL_NEGATIVE = 127
BANK_SUPPLIES = ["vctle", "vbank", "vlatch", "vdemux", "vclk"]


def say(text):
    print(text, flush=True)


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("missing " + ", ".join(missing) + ": run through signoff")
    header, cells, folder = (Path(os.environ[name]) for name in names)
    for path in (header, cells):
        if not path.is_file():
            raise SystemExit(f"{path} does not exist")
    return header, cells, folder


def transistor_census(cells):
    """Transistors in each block of a cells file, local cells expanded.

    A behavioural element anywhere, or a block without transistors, fails.
    """
    direct = {}
    children = {}
    open_blocks = []
    for line in Path(cells).read_text().splitlines():
        code = line.split("$", 1)[0]
        words = [word for word in code.split() if "=" not in word and word != "params:"]
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        # local cells may be nested inside their block or written out flat
        block = open_blocks[-1] if open_blocks else None
        if keyword == ".subckt":
            open_blocks.append(words[1])
            direct[words[1]] = 0
            children[words[1]] = []
        elif keyword == ".ends":
            open_blocks.pop()
        elif block and keyword[0] == "n":
            direct[block] += 1
        elif block and keyword[0] == "x":
            children[block].append(words[-1])
        elif block and keyword[0] in BEHAVIOURAL:
            raise spice.SimulationError(f"{block} holds a behavioural element: {line.strip()}")

    def total(name):
        if name not in direct:
            raise spice.SimulationError(f"subcircuit {name} is not in {cells}")
        return direct[name] + sum(total(child) for child in children[name])

    used = {child for names in children.values() for child in names}
    counts = {name: total(name) for name in direct if name not in used}
    empty = [name for name, count in counts.items() if count == 0]
    if not counts or empty:
        raise spice.SimulationError("no transistors in " + (", ".join(empty) or str(cells)))
    return counts


def lane_includes(header, cells, transmitter):
    return [header, cells, ROOT / "circuits/slicer_bank.sp", ROOT / "circuits/rx_afe.sp",
            ROOT / "channel/channel.sp", transmitter]


# Block benches

def channel_loss(header, cells, folder):
    log = spice.run_bench(BENCHES / "channel_loss.sp", folder / "channel",
                          [header, cells, ROOT / "channel/channel.sp"])
    (loss,) = spice.need(spice.figures(log), "channel_loss_db")
    return {"channel_loss_db": loss}


def blocks(header, cells, folder):
    values = {}
    say("channel loss")
    values.update(channel_loss(header, cells, folder))
    say("pad termination and CTLE")
    values.update(frontend.measure(header, cells, folder / "frontend"))
    say("slicer, trim and latch")
    values.update(slicer.measure(header, cells, folder / "slicer"))
    say("clock buffers, decoder and demux")
    values.update(clocking.measure(header, cells, folder / "clocking"))
    return values


# Transmitter

def sent_symbols():
    return prbs.gray_symbols(prbs.prbs7(2 * (SYMBOLS + TAIL_SYMBOLS)))


def write_transmitter(path, levels, start):
    """PWL pair for the far end: 0.45 Vppd into a matched load, 10 ps edges."""
    times = [0.0]
    values = [0.0]
    for index, level in enumerate(levels):
        edge = start + index * UI
        if level != values[-1]:
            times += [edge, edge + EDGE]
            values += [values[-1], float(level)]
    times.append(start + len(levels) * UI + EDGE)
    values.append(values[-1])

    def source(name, sign):
        points = " ".join(f"{time:.4e} {COMMON_MODE + sign * LEVEL_STEP * value:.5f}"
                          for time, value in zip(times, values))
        wrapped = []
        words = points.split()
        for first in range(0, len(words), 12):
            wrapped.append("+ " + " ".join(words[first:first + 12]))
        return f"{name} {name[1:]}_src 0 PWL(\n" + "\n".join(wrapped) + "\n+ )"

    Path(path).write_text(f"* Far-end transmitter, first symbol at {start:.6e} s\n"
                          + source("Vtxp", 1) + "\n" + source("Vtxn", -1) + "\n")
    return Path(path)


def tx_start(path):
    """Time of the first symbol written by write_transmitter."""
    words = Path(path).read_text().split("\n", 1)[0].split()
    if words[-1] != "s" or "at" not in words:
        raise ValueError(f"{path} does not state its first symbol")
    return float(words[-2])


# Code search on the front end

def pulse_response(header, cells, folder, code):
    """Front end response to one outer-level symbol, differential at the slicer input."""
    run_folder = folder / f"pulse{code}"
    start = 0.2e-9
    run_folder.mkdir(parents=True, exist_ok=True)
    tx = write_transmitter(run_folder / "tx_source.sp", [3, 0], start)
    spice.run_bench(BENCHES / "lane_pulse.sp", run_folder,
                    [header, cells, ROOT / "channel/channel.sp", tx],
                    {"ctle_code": code, "tstop": "1.6n"}, outputs=("pulse.dat",))
    data = spice.read_wrdata(run_folder / "pulse.dat")
    volts = data["v(cp)"] - data["v(cn)"]
    baseline = np.interp(start, data["time"], volts)
    return data["time"] - start, volts - baseline


def superpose(time, response, levels):
    """Waveform for a symbol stream from an outer-level pulse response (linear front end)."""
    grid = np.arange(0, (len(levels) + 24) * UI, 0.25e-12)
    wave = np.zeros_like(grid)
    for index, level in enumerate(levels):
        wave += level / 3.0 * np.interp(grid - index * UI, time, response, left=0.0, right=0.0)
    return grid, wave


def search_ctle(header, cells, folder, levels):
    best = None
    for code in range(8):
        time, response = pulse_response(header, cells, folder, code)
        grid, wave = superpose(time, response, levels)
        result = measure.eye(grid, wave, UI, levels, 0.0, skip=SKIP)
        say(f"  code {code}: pulse peak {1e3 * response.max():.1f} mV, "
            f"worst eye {1e3 * result.worst_height:.1f} mV")
        if best is None or result.worst_height > best[1].worst_height:
            best = (code, result, grid, wave)
    return best


def level_thresholds(grid, wave, levels, centre):
    """Midpoints between the medians of adjacent levels at the eye centre."""
    samples = np.interp(centre + np.arange(len(levels)) * UI, grid, wave)
    medians = {level: np.median(samples[SKIP:][levels[SKIP:] == level])
               for level in (-3, -1, 1, 3)}
    return [(medians[-3] + medians[-1]) / 2, (medians[-1] + medians[1]) / 2,
            (medians[1] + medians[3]) / 2]


# Lane

def received_symbols(data):
    clock = data["v(clk2g)"]
    time = data["time"]
    half = 0.5 * clock.max()
    edges = []
    above = clock > half
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        fraction = (half - clock[index]) / (clock[index + 1] - clock[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    if len(edges) < 4:
        raise spice.SimulationError("clk2g did not toggle")
    levels = []
    for edge in edges:
        bits = [np.interp(edge, time, data[f"v(dout{bit})"]) > half for bit in range(16)]
        pairs = [(int(bits[2 * j]), int(bits[2 * j + 1])) for j in range(8)]
        levels += list(prbs.gray_symbols(np.array(pairs).ravel()))
    return np.array(levels), np.array(edges)


def bank_map(header, cells, folder):
    """Force each bank to its own level and check where it lands on dout."""
    run_folder = folder / "bank_map"
    run_folder.mkdir(parents=True, exist_ok=True)
    tx = write_transmitter(run_folder / "tx_source.sp", [0], 0.1e-9)
    forced = {0: -3, 1: -1, 2: 1, 3: 3}
    params = {"tstop": "2.2n", "ctle_code": 0}
    for bank, level in forced.items():
        decisions = {"lo": level > -2, "mid": level > 0, "hi": level > 2}
        for name, above in decisions.items():
            params[f"trim_{name}{bank}"] = FULL_NEGATIVE if above else FULL_POSITIVE
    spice.run_bench(BENCHES / "lane.sp", run_folder, lane_includes(header, cells, tx), params,
                    outputs=("lane.dat",))
    data = spice.read_wrdata(run_folder / "lane.dat")
    received, _ = received_symbols(data)
    expected = np.array([forced[symbol % 4] for symbol in range(len(received))])
    settled = slice(len(received) - 16, len(received))
    wrong = prbs.symbol_bits(received[settled]) != prbs.symbol_bits(expected[settled])

    # bank 0 opens at the rise of phase 1 at the slicers, taken one period in
    phase1 = data["v(xafe.ph1)"]
    opening = measure.crossing_time(data["time"], phase1, 0.5 * phase1.max(), True, PERIOD)
    return {"bank_map_errors": int(np.count_nonzero(wrong)),
            "window_open_ps": 1e12 * (opening - PERIOD)}


def lane(header, cells, folder):
    say("trim transfer on the transistor slicer")
    transfer = slicer.trim_transfer(header, cells, folder / "transfer")
    say("bank to dout mapping with forced decisions")
    values = bank_map(header, cells, folder)
    levels = sent_symbols()
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # CTLE code and outer thresholds from the transistor front end
    say("CTLE code search on the transistor front end (search stands in for the logic)")
    code, eye_estimate, grid, wave = search_ctle(header, cells, folder / "search", levels)
    centre = eye_estimate.centre_time_offset
    thresholds = level_thresholds(grid, wave, levels, centre)
    say(f"  code {code}, eye centre {1e12 * centre:.1f} ps after the symbol starts, "
        f"thresholds {', '.join(f'{1e3 * value:.1f}' for value in thresholds)} mV")
    trims = [slicer.code_for_threshold(transfer, 1e3 * value) for value in thresholds]
    say(f"  trim codes lower {trims[0]}, centre {trims[1]}, upper {trims[2]} "
        "(search on the transistor slicer, not yet the logic)")

    # Align the eye centre with the opening of bank 0's window
    start = 1e-12 * values["window_open_ps"] - centre
    while start < LEAD:
        start += PERIOD
    transmitted = levels[:SYMBOLS + TAIL_SYMBOLS]
    tstop = start + (SYMBOLS + TAIL_SYMBOLS) * UI

    # Whole transistor deck
    run_folder = folder / "lane"
    run_folder.mkdir(parents=True, exist_ok=True)
    tx = write_transmitter(run_folder / "tx_source.sp", transmitted, start)
    params = {"tstop": f"{tstop:.4e}", "ctle_code": code}
    for bank in range(4):
        for name, trim in zip(("lo", "mid", "hi"), trims):
            params[f"trim_{name}{bank}"] = trim
    say(f"transistor lane: {len(transmitted)} symbols, {1e9 * tstop:.2f} ns")
    census = transistor_census(cells)
    say("simulated as transistor netlists: " + ", ".join(
        f"{block} ({count} transistors)" for block, count in census.items()))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run_bench(BENCHES / "lane.sp", run_folder, lane_includes(header, cells, tx), params,
                    outputs=("lane.dat",))
    values["lane_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    data = spice.read_wrdata(run_folder / "lane.dat")

    # Bits against those sent
    received, edges = received_symbols(data)
    result = prbs.compare_symbols(levels[:SYMBOLS], received, max_latency=len(received) - SYMBOLS)
    values["prbs_errors"] = result.errors
    values["prbs_symbols"] = result.symbols_compared
    values["prbs_bits"] = result.bits_compared
    values["prbs_latency_symbols"] = result.latency

    # Eye at the slicer input
    volts = data["v(xafe.cp)"] - data["v(xafe.cn)"]
    eye = measure.eye(data["time"], volts, UI, transmitted, start, skip=SKIP)
    values["eye_height_mv"] = 1e3 * eye.worst_height
    values["eye_width_ps"] = 1e12 * eye.worst_width
    for index, name in enumerate(("lower", "centre", "upper")):
        values[f"eye_{name}_height_mv"] = 1e3 * eye.heights[index]
        values[f"eye_{name}_width_ps"] = 1e12 * eye.widths[index]

    # Sampling instant against the eye centre
    phase1 = data["v(xafe.ph1)"]
    opening = measure.crossing_time(data["time"], phase1, 0.5 * phase1.max(), True, start)
    centre_time = start + eye.centre_time_offset
    offset = (opening - centre_time + UI / 2) % UI - UI / 2
    values["sample_offset_ps"] = 1e12 * offset

    # Energy over the compared symbols
    t_start = start + SKIP * UI
    t_stop = start + SYMBOLS * UI
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    rspread = float(os.environ.get("SIGNOFF_RSPREAD", "1"))
    split = {}
    for supply, block in zip(BANK_SUPPLIES, ("ctle", "slicers", "latches", "demux", "clocks")):
        split[block] = measure.energy_per_bit(data["time"], -data[f"i({supply})"],
                                              vdd, BIT_RATE, t_start, t_stop)
    pad = data["v(padp)"] - data["v(padn)"]
    split["termination"] = measure.energy_per_bit(data["time"], pad ** 2 / (100 * rspread),
                                                  1.0, BIT_RATE, t_start, t_stop)
    values["energy_pj_per_bit"] = 1e12 * sum(split.values())
    for block, energy in split.items():
        values[f"energy_{block}_pj_per_bit"] = 1e12 * energy
    values["lane_ctle_code"] = code
    for name, trim in zip(("lower", "centre", "upper"), trims):
        values[f"lane_trim_{name}"] = trim
    say(f"lane at {corner}: {result.errors} errors in {result.bits_compared} bits")
    return values


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("blocks", "lane"):
        raise SystemExit("usage: swetra_bench.py blocks|lane")
    header, cells, folder = environment()
    values = blocks(header, cells, folder) if sys.argv[1] == "blocks" else lane(header, cells, folder)
    values["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    report(values)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"simulation failed: {error}", flush=True)
        sys.exit(1)
