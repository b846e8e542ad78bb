"""Clock buffer, decoder and demux benches"""

import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swetra import measure as waveform  # noqa: E402
from swetra import prbs, spice  # noqa: E402

PERIOD = 250e-12
UI = 62.5e-12
EDGE = 10e-12
WORD_PERIOD = 2 * PERIOD
SETTLE = 500e-12

# The buffer bench starts from zero (uic), and the interpolators' input filters take
# two periods to settle, so the edges of the first 500 ps are not counted.
CHARGE_START = 500e-12
EXTRA_LOAD = 0.1

# latch output change after the window opens, corner spread
EARLY = 30e-12
LATE = 70e-12
STIMULUS_SEED = 2024

# Words compared once the divider and the pipeline run, two word periods in
WORDS = 3

DECODER_ORDER = (0, 1, 3, 7, 5, 2, 6, 4, 0)
DECODER_STEP = 150e-12


def say(text):
    print(text, flush=True)


def supply_voltage(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", Path(header).read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise spice.SimulationError(f"{header} sets no vdd")
    return float(match.group(1))


# Clock buffer figures

def edge_times(time, volts, level, rising, start):
    """Every crossing of one direction after start."""
    times = []
    after = start
    while True:
        try:
            found = waveform.crossing_time(time, volts, level, rising, after)
        except ValueError:
            return np.array(times)
        times.append(found)
        after = found + 1e-15


def settled_duty(time, source, buffered, level, period, start=SETTLE):
    """Duty in % of the first whole output pulse whose source edges both come after start.

    The pulse is high or low, whichever the source begins after start, so the run needs
    to last only a little over half a period past start and the insertion delay.
    """
    rises = edge_times(time, source, level, True, start)
    falls = edge_times(time, source, level, False, start)
    if rises.size == 0 or falls.size == 0:
        raise ValueError(f"the source has no rise or no fall after {1e12 * start:g} ps")
    high = rises[0] < falls[0]
    first = waveform.crossing_time(time, buffered, level, high, min(rises[0], falls[0]))
    second = waveform.crossing_time(time, buffered, level, not high, first)
    width = 100 * (second - first) / period
    return width if high else 100 - width


def worst_from_half(duties):
    """The duty cycle farthest from 50 %."""
    duties = np.asarray(duties, dtype=float)
    if duties.size == 0:
        raise ValueError("no duty cycle to judge")
    return float(duties[np.argmax(np.abs(duties - 50.0))])


def skew(arrivals):
    """Spread of arrival times, each already referred to its own phase."""
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.size < 2:
        raise ValueError("skew needs at least two phases")
    return float(arrivals.max() - arrivals.min())


def load_charge(time, current, rise_time):
    """Charge into a load over one rising edge of its clock."""
    if rise_time + 80e-12 > time[-1] or rise_time - 40e-12 < time[0]:
        raise ValueError("the clock edge is too close to the end of the run")
    window = (time >= rise_time - 40e-12) & (time <= rise_time + 80e-12)
    if np.count_nonzero(window) < 10:
        raise ValueError("too few points around the clock edge")
    return float(np.trapezoid(current[window], time[window]))


def clock_figures(data, vdd):
    time = data["time"]
    half = vdd / 2
    figures = {}
    rises, falls, duties, delays = [], [], [], []
    for phase in range(4):
        source = data[f"v(ckin{phase})"]
        buffered = data[f"v(ph{phase})"]
        duties.append(settled_duty(time, source, buffered, half, PERIOD))

        # one settled rise and fall, referred to the phase's own slot
        source_rise = edge_times(time, source, half, True, SETTLE)[0]
        output_rise = waveform.crossing_time(time, buffered, half, True, source_rise)
        source_fall = edge_times(time, source, half, False, SETTLE)[0]
        output_fall = waveform.crossing_time(time, buffered, half, False, source_fall)
        delays.append(output_rise - source_rise)
        rises.append((output_rise - phase * UI) % PERIOD)
        falls.append((output_fall - phase * UI) % PERIOD)

        # charge over the first rise with room after it, since the run is short
        charge_rise = waveform.crossing_time(time, buffered, half, True, CHARGE_START)
        charge = load_charge(time, data[f"i(vload{phase})"], charge_rise)
        slicer_charge = load_charge(time, data[f"i(vslice{phase})"], charge_rise)
        figures[f"clk_load{phase}_ff"] = 1e15 * charge / vdd
        figures[f"clk_slicer_load{phase}_ff"] = 1e15 * slicer_charge / vdd
        figures[f"clk_insertion{phase}_ps"] = 1e12 * delays[-1]
        figures[f"clk_duty{phase}_pct"] = duties[-1]

    figures["clk_insertion_ps"] = 1e12 * max(delays)
    figures["clk_duty_pct"] = worst_from_half(duties)
    figures["clk_skew_ps"] = 1e12 * max(skew(rises), skew(falls))

    # shortest slicer window, rise of phase k+1 to fall of phase k, within half a period
    windows = [(falls[phase] - rises[(phase + 1) % 4] - UI + PERIOD / 2) % PERIOD - PERIOD / 2
               for phase in range(4)]
    figures["clk_window_ps"] = 1e12 * min(windows)
    return figures


def loaded_buffers(header, cells, folder, vdd):
    """Clock buffer figures under the real slicer, trim, demux and toggle loads of the lane."""
    say("clock buffers under the slicers, trims, demux and toggles of the lane")
    real_folder = Path(folder) / "buffer"
    spice.run_bench(ROOT / "benches" / "clocking_buffer.sp", real_folder, [header, cells])
    return clock_figures(spice.read_wrdata(real_folder / "clock_buffer.dat"), vdd)


def clock_buffers(header, cells, folder, vdd):
    figures = loaded_buffers(header, cells, folder, vdd)

    # The real loads are too slow to run twice, so the heavier case uses their
    # measured charge as a lumped capacitor on every phase.
    say("clock buffers on lumped loads, phase 0 10 % heavier")
    load = 1e-15 * np.mean([figures[f"clk_load{phase}_ff"] for phase in range(4)])
    if not 1e-15 < load < 100e-15:
        raise spice.SimulationError(f"phase load of {1e15 * load:.3g} fF is not credible")
    lumped_folder = Path(folder) / "lumped"
    spice.run_bench(ROOT / "benches" / "clocking_load.sp", lumped_folder, [header, cells],
             {"load": f"{load:.4e}", "heavy": f"{(1 + EXTRA_LOAD) * load:.4e}"})
    heavy = clock_figures(spice.read_wrdata(lumped_folder / "clock_load.dat"), vdd)
    figures["clk_skew_load10_ps"] = heavy["clk_skew_ps"]
    figures["clk_insertion_lumped_ps"] = heavy["clk_insertion1_ps"]
    return figures


# Demux stimulus and check

def stimulus_symbols(count):
    """Gray symbol bits (msb, lsb) from PRBS7, one pair a symbol."""
    bits = np.asarray(prbs.prbs7(2 * count), dtype=int)
    return bits.reshape(count, 2)


def change_offsets(count, seed=STIMULUS_SEED):
    rng = np.random.default_rng(seed)
    return rng.choice([EARLY, LATE], size=count)


def write_stimulus(path, symbols, offsets, insertion):
    """PWL data for d0..d7: bank k of period p changes its offset after its window opens."""
    sources = []
    for line in range(8):
        bank, bit = divmod(line, 2)
        level = 0
        points = [(0.0, 0)]
        for index in range(bank, len(symbols), 4):
            period = index // 4
            opening = period * PERIOD + (bank + 1) * UI + EDGE / 2 + insertion
            change = opening + offsets[index]
            value = int(symbols[index, bit])
            points += [(change - EDGE / 2, level), (change + EDGE / 2, value)]
            level = value
        text = " ".join(f"{1e12 * t:.2f}p {{vdd*{v}}}" for t, v in points)
        sources.append(f"vdata{line} data{line} 0 pwl({text})")
    Path(path).write_text("* demux stimulus\n" + "\n".join(sources) + "\n")


def word_bits(data, edges, vdd):
    """dout sampled at each clk2g rise, as (edge, symbol j, msb/lsb); 0.5 marks a mid level."""
    time = data["time"]
    words = np.zeros((len(edges), 8, 2))
    for bit in range(16):
        level = np.interp(edges, time, data[f"v(dout{bit})"]) / vdd
        value = np.where(level > 0.8, 1.0, np.where(level < 0.2, 0.0, 0.5))
        words[:, bit // 2, bit % 2] = value
    return words


def best_alignment(words, symbols):
    """Errors at the best symbol offset; the offset must start a word on bank 0."""
    words = np.asarray(words, dtype=float)
    symbols = np.asarray(symbols, dtype=float)
    if words.ndim != 3 or words.shape[1:] != (8, 2):
        raise ValueError("words must have shape (count, 8, 2)")
    if words.shape[0] == 0:
        raise ValueError("no words to compare")
    count = words.shape[0]
    results = []
    for start in range(0, len(symbols) - 8 * count + 1, 4):
        expected = symbols[start:start + 8 * count].reshape(count, 8, 2)
        results.append((int(np.count_nonzero(words != expected)), start))
    if not results:
        raise ValueError("the stimulus is shorter than the words received")
    results.sort()
    return results[0], results[1] if len(results) > 1 else None


def margins(time, douts, edges, vdd):
    """Smallest time from any dout change to the next capturing edge, and back."""
    setup, hold = np.inf, np.inf
    crossings = []
    for volts in douts:
        crossings += list(edge_times(time, volts, vdd / 2, True, time[0]))
        crossings += list(edge_times(time, volts, vdd / 2, False, time[0]))
    crossings = np.sort(np.array(crossings))
    if crossings.size == 0:
        raise ValueError("dout never changed")
    for edge in edges:
        before = crossings[crossings < edge]
        after = crossings[crossings > edge]
        if before.size:
            setup = min(setup, edge - before[-1])
        if after.size:
            hold = min(hold, after[0] - edge)
    if not (np.isfinite(setup) and np.isfinite(hold)):
        raise ValueError("dout changed on no side of the capturing edges")
    return setup, hold


def demux(header, cells, folder, vdd, insertion, phase_load):
    say("demux with PRBS7 data at the early and late latch times")
    folder = Path(folder) / "demux"
    folder.mkdir(parents=True, exist_ok=True)
    count = 8 * (WORDS + 1)
    symbols = stimulus_symbols(count)
    offsets = change_offsets(count)
    stimulus = folder / "stimulus.sp"
    write_stimulus(stimulus, symbols, offsets, insertion)
    tstop = (count // 4) * PERIOD + PERIOD
    spice.run_bench(ROOT / "benches" / "clocking_demux.sp", folder, [header, cells, stimulus],
             {"tstop": f"{1e12 * tstop:.1f}p", "phase_load": f"{phase_load:.4e}"})
    data = spice.read_wrdata(folder / "demux.dat")
    time = data["time"]

    # capturing edges once the divider and pipeline run
    clock = data["v(clk2g)"]
    edges = edge_times(time, clock, vdd / 2, True, 2 * WORD_PERIOD)
    edges = edges[edges < tstop - 100e-12]
    if len(edges) < WORDS:
        raise spice.SimulationError(f"clk2g rose only {len(edges)} times")
    words = word_bits(data, edges, vdd)
    (errors, start), runner_up = best_alignment(words, symbols)
    if runner_up is None or runner_up[0] == 0:
        raise spice.SimulationError("the pattern does not tell the word alignments apart")
    douts = [data[f"v(dout{bit})"] for bit in range(16)]
    window = time >= edges[0] - WORD_PERIOD
    setup, hold = margins(time[window], [volts[window] for volts in douts], edges, vdd)

    # time from each clk2g fall to the dout changes around it
    falls = edge_times(time, clock, vdd / 2, False, edges[0])
    launches = []
    for fall in falls[:-1]:
        nearby = []
        for volts in douts:
            for rising in (True, False):
                try:
                    found = waveform.crossing_time(time, volts, vdd / 2, rising, fall - 100e-12)
                except ValueError:
                    continue
                if found < fall + 150e-12:
                    nearby.append(found - fall)
        if nearby:
            launches.append((min(nearby), max(nearby)))
    if not launches:
        raise spice.SimulationError("no dout change near a clk2g fall")
    launches = np.array(launches)
    return {
        "demux_errors": errors,
        "demux_bits": int(words.size),
        "demux_words": int(words.shape[0]),
        "demux_other_alignment_errors": runner_up[0],
        "demux_latency_symbols": start,
        "demux_setup_ps": 1e12 * setup,
        "demux_hold_ps": 1e12 * hold,
        "demux_launch_min_ps": 1e12 * launches[:, 0].min(),
        "demux_launch_max_ps": 1e12 * launches[:, 1].max(),
    }


# Decoder

def decoder_expected(code):
    t0, t1, t2 = code & 1, (code >> 1) & 1, (code >> 2) & 1
    return t1, t0 ^ t2


def decoder(header, cells, folder, vdd):
    say("thermometer decoder truth table")
    folder = Path(folder) / "decoder"
    spice.run_bench(ROOT / "benches" / "clocking_decoder.sp", folder, [header, cells])
    data = spice.read_wrdata(folder / "decoder.dat")
    time = data["time"]
    errors, checked, delays = 0, 0, []
    for index, code in enumerate(DECODER_ORDER):
        sample = (index + 1) * DECODER_STEP - 10e-12
        change = index * DECODER_STEP
        for bank in range(4):
            for name, wanted in zip(("msb", "lsb"), decoder_expected(code)):
                volts = data[f"v({name}{bank})"]
                level = np.interp(sample, time, volts) / vdd
                checked += 1
                if (wanted and level < 0.9) or (not wanted and level > 0.1):
                    errors += 1
                if index == 0:
                    continue
                before = np.interp(change - 20e-12, time, volts) / vdd
                if (before > 0.5) != (level > 0.5):
                    settled = waveform.crossing_time(time, volts, vdd / 2, level > 0.5, change)
                    delays.append(settled - change)
    if not delays:
        raise spice.SimulationError("decoder outputs never changed")
    return {"therm_errors": errors, "therm_bits": checked, "therm_delay_ps": 1e12 * max(delays)}


def measure(header, cells, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    vdd = supply_voltage(header)
    values = clock_buffers(header, cells, folder, vdd)
    phase_load = 1e-15 * np.mean([values[f"clk_slicer_load{phase}_ff"] for phase in range(4)])
    values.update(demux(header, cells, folder, vdd, 1e-12 * values["clk_insertion0_ps"],
                        phase_load))
    values.update(decoder(header, cells, folder, vdd))
    values["clocking_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return values



if __name__ == "__main__":
    spice.development_main("clocking", measure)
