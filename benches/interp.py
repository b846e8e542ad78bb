"""Phase interpolator benches"""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from swetra import measure as waveform  # noqa: E402
from swetra import spice  # noqa: E402
import clocking  # noqa: E402

PERIOD = 250e-12
UI = 62.5e-12
SETTINGS = 64
WEIGHTS = 16
STEP = PERIOD / SETTINGS
BIT_RATE = 32e9
PIN_NAMES = ("q1", "q0", "w3", "w2", "w1", "w0")

# Each setting is measured in the last period of its hold. At ss_hot the output edges
# settle within 0.05 ps some 250 ps after a step between weights, but only some 600 ps
# after a quadrant change, so a quadrant change holds four periods. The first setting
# holds four and a half from the operating point, after which every change falls at
# the same point of the bench period, so as the outputs move round the period the
# changes meet every point of their cycle.
START_HOLD_PERIODS = 4.5
HOLD_PERIODS = 2
QUADRANT_HOLD_PERIODS = 4
SETTING_EDGE = 15e-12

# A measuring window is the last period before the next change, opened a little early
# so that it always holds a rise and a fall. The next change takes more than 10 ps to
# reach an output edge, so the window's own edges still show its setting.
WINDOW_EXTRA = 10e-12

# the first output pulses carry the start from the operating point
PULSE_START = PERIOD

# The four instances are one circuit on rotated pins, so phase 0's interpolator alone is
# walked, and the four run together at one setting only, which checks their wiring.
SPACING_SETTINGS = (54,)

WALK_DECK = ROOT / "benches/interp_walk.sp"
SPACING_DECK = ROOT / "benches/interp_spacing.sp"
BANK_LOAD = ROOT / "benches/interp_load.sp"


def say(text):
    print(text, flush=True)


def setting_bits(setting):
    """Pin levels (q1, q0, w3, w2, w1, w0) of one setting, 16 * quadrant + weight."""
    if isinstance(setting, bool) or not isinstance(setting, (int, np.integer)):
        raise ValueError(f"setting must be an integer, got {setting!r}")
    if not 0 <= setting < SETTINGS:
        raise ValueError(f"setting {setting} is outside 0 to {SETTINGS - 1}")
    return tuple((int(setting) >> bit) & 1 for bit in (5, 4, 3, 2, 1, 0))


def holds(settings):
    """Hold of each setting of a walk in seconds, longer for the first and at a quadrant change."""
    if len(settings) == 0:
        raise ValueError("a walk needs at least one setting")
    found = []
    for index, setting in enumerate(settings):
        setting_bits(setting)
        if index == 0:
            periods = START_HOLD_PERIODS
        elif setting // WEIGHTS != settings[index - 1] // WEIGHTS:
            periods = QUADRANT_HOLD_PERIODS
        else:
            periods = HOLD_PERIODS
        found.append(periods * PERIOD)
    return np.array(found)


def change_times(settings):
    """Instant at which each setting of a walk takes over; the first holds from the start."""
    return np.concatenate([[0.0], np.cumsum(holds(settings))[:-1]])


def windows(settings):
    """The last period of each setting's hold, opened WINDOW_EXTRA early."""
    return [(stop - PERIOD - WINDOW_EXTRA, stop) for stop in np.cumsum(holds(settings))]


def write_settings(path, settings, edge=SETTING_EDGE):
    """PWL sources for the setting pins, each change ramped over one flop edge."""
    changes = change_times(settings)
    lines = ["* Setting pins of the walk"]
    for index, name in enumerate(PIN_NAMES):
        level = setting_bits(settings[0])[index]
        points = [(0.0, level)]
        for change, setting in zip(changes[1:], settings[1:]):
            new = setting_bits(setting)[index]
            if new != level:
                points += [(change - edge / 2, level), (change + edge / 2, new)]
                level = new
        text = " ".join(f"{1e12 * t:.2f}p {{vdd*{v}}}" for t, v in points)
        lines.append(f"v{name} {name} 0 pwl({text})")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_load(path, load=None):
    """Subcircuit bank_load on each buffer: a bank's clock gates, or a capacitor of load farads."""
    if load is None:
        text = f".include {BANK_LOAD}\n"
    elif isinstance(load, (int, float)) and 1e-16 < load < 1e-12:
        text = f".subckt bank_load ck vdd\ncload ck 0 {load:.4e}\n.ends bank_load\n"
    else:
        raise ValueError(f"load of {load!r} F is not a capacitance between 0.1 fF and 1 pF")
    Path(path).write_text("* Clock load of each buffer\n" + text)
    return Path(path)


# Measurements

def settled_edges(time, volts, level, windows):
    """The last rise and the last fall inside each window (start, stop).

    A window is a little longer than a period, so that it always holds a rise and a
    fall, and the last edges are the most settled ones.
    """
    rises = waveform.crossing_times(time, volts, level, True, time[0])
    falls = waveform.crossing_times(time, volts, level, False, time[0])
    found = []
    for start, stop in windows:
        rise = rises[(rises >= start) & (rises < stop)]
        fall = falls[(falls >= start) & (falls < stop)]
        if rise.size == 0 or fall.size == 0:
            raise ValueError(f"{rise.size} rises and {fall.size} falls between {start:.4g} and "
                             f"{stop:.4g} s")
        found.append((rise[-1], fall[-1]))
    return np.array(found)


def unwrapped_delays(times, reference, period=PERIOD):
    """Delays of successive settings from a periodic reference edge, each step taken
    as the shift within half a period."""
    times = waveform.as_vector("times", times)
    if times.size < 2:
        raise ValueError("a walk needs at least two settings")
    phases = (times - reference) % period
    steps = (np.diff(phases) + period / 2) % period - period / 2
    return np.concatenate([[phases[0]], phases[0] + np.cumsum(steps)])


def steps(delays):
    delays = waveform.as_vector("delays", delays)
    if delays.size < 2:
        raise ValueError("steps need at least two delays")
    return np.diff(delays)


def deviation(delays, step=STEP):
    """Largest distance from a line of slope step, placed through the mean."""
    delays = waveform.as_vector("delays", delays)
    if delays.size < 2:
        raise ValueError("a line needs at least two delays")
    residual = delays - step * np.arange(delays.size)
    return float(np.max(np.abs(residual - residual.mean())))


def spacing_spread(times, ui=UI, period=PERIOD):
    """Spread of the outputs' edges at one setting, each taken back by its own slot.

    times holds one edge of each output in output order.
    """
    times = waveform.as_vector("times", times)
    if times.size < 2:
        raise ValueError("spacing needs at least two outputs")
    slots = times - ui * np.arange(times.size)
    offsets = (slots - slots[0] + period / 2) % period - period / 2
    return float(offsets.max() - offsets.min())


def duty(rise, fall, period=PERIOD):
    """High share in percent of a periodic clock from one rise and one fall."""
    if not abs(fall - rise) < period:
        raise ValueError(f"fall {fall:.4g} s and rise {rise:.4g} s are a period or more apart")
    return 100 * ((fall - rise) % period) / period


def shortest_pulse(time, volts, level, start):
    """Shortest high or low time between crossings after start."""
    time, volts = waveform._waveform(time, volts, "volts")
    rises = waveform.crossing_times(time, volts, level, True, start)
    falls = waveform.crossing_times(time, volts, level, False, start)
    crossings = np.sort(np.concatenate([rises, falls]))
    if crossings.size < 3:
        raise ValueError("fewer than three crossings after the start")
    return float(np.diff(crossings).min())


def pin_energy_per_bit(time, currents, vdd, bit_rate, t_start, t_stop):
    """Energy that a CMOS driver of each pin would draw from its supply, per bit.

    currents flow into the pins. A driver spends vdd times the charge it delivers
    while it pulls up, so only the inward current counts.
    """
    time = waveform._increasing("time", time)
    if not t_start < t_stop or t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s is not inside the run")
    window = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(window) < 10:
        raise ValueError("too few points in the energy window")
    charge = 0.0
    for name, current in currents.items():
        _, current = waveform._waveform(time, current, name)
        charge += float(np.trapezoid(np.maximum(current[window], 0.0), time[window]))
    if not charge > 0:
        raise ValueError("no charge flowed into the pins")
    return vdd * charge / (t_stop - t_start) / bit_rate


def four_energy(energies):
    """Energy of the four instances at each setting from one instance's walk.

    Instance k at setting s runs as instance 0 at setting s + 16 k, so the four
    together draw the sum of those four settings.
    """
    energies = waveform.as_vector("energies", energies)
    if energies.size != SETTINGS:
        raise ValueError(f"{energies.size} energies, one for each of {SETTINGS} settings needed")
    return np.array([sum(energies[(setting + WEIGHTS * k) % SETTINGS] for k in range(4))
                     for setting in range(SETTINGS)])


def walk_figures(data, vdd, settings):
    """Step, line, duty, pulse, load and energy figures of one instance's walk."""
    time = data["time"]
    half = vdd / 2
    if list(settings[:SETTINGS]) != list(range(SETTINGS)):
        raise ValueError("the walk must visit settings 0 to 63 in order")
    spans = windows(settings)
    if spans[-1][1] > time[-1]:
        raise ValueError("the run ends before the last setting's window")

    # settled edges against the rise of the cka pin
    edges = settled_edges(time, data["v(ph0)"], half, spans)
    reference = waveform.crossing_time(time, data["v(ck0)"], half, True, 0.0)
    delays = unwrapped_delays(edges[:, 0], reference)
    found = steps(delays)

    figures = {
        "interp_step_max_ps": 1e12 * found.max(),
        "interp_step_min_ps": 1e12 * found.min(),
        "interp_deviation_ps": 1e12 * deviation(delays),
        "interp_duty_pct": clocking.worst_from_half([duty(rise, fall) for rise, fall in edges]),
        "interp_pulse_min_ps": 1e12 * shortest_pulse(time, data["v(ph0)"], half, PULSE_START),
        "interp_delay0_ps": 1e12 * delays[0],
        "interp_range_ps": 1e12 * (delays[SETTINGS] - delays[0]),
    }

    # charge into the clock load over the first settled rise
    charge = clocking.load_charge(time, data["i(vload0)"], edges[0, 0])
    figures["interp_load_ff"] = 1e15 * charge / vdd

    # energy of the four at each setting, over the last period of each hold
    supply, pins = [], []
    for _, stop in spans[:SETTINGS]:
        start = stop - PERIOD
        supply.append(waveform.energy_per_bit(time, -data["i(vpi)"], vdd, BIT_RATE, start, stop))
        pins.append(pin_energy_per_bit(
            time, {f"ck{pin}": -data[f"i(vpin{pin})"] for pin in range(4)}, vdd, BIT_RATE,
            start, stop))
    supply, pins = four_energy(supply), four_energy(pins)
    worst = int(np.argmax(supply + pins))
    figures["interp_energy_pj_per_bit"] = 1e12 * (supply[worst] + pins[worst])
    figures["interp_supply_pj_per_bit"] = 1e12 * supply[worst]
    figures["interp_pin_pj_per_bit"] = 1e12 * pins[worst]
    return figures, delays


def spacing_figures(data, vdd, settings):
    """Largest spread of the four outputs' rises or falls at one setting."""
    time = data["time"]
    spans = windows(settings)
    if spans[-1][1] > time[-1]:
        raise ValueError("the run ends before the last setting's window")
    edges = np.array([settled_edges(time, data[f"v(ph{output})"], vdd / 2, spans)
                      for output in range(4)])
    spreads = [max(spacing_spread(edges[:, index, 0]), spacing_spread(edges[:, index, 1]))
               for index in range(len(settings))]
    return {"interp_spacing_ps": 1e12 * max(spreads)}


def run_walk(deck, header, cells, folder, settings, output, load=None):
    """Run a deck through settings on its clock loads and read its waveforms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = write_settings(folder / "settings.sp", settings)
    clock_load = write_load(folder / "load.sp", load)
    tstop = float(np.sum(holds(settings))) + WINDOW_EXTRA
    spice.run_bench(deck, folder, [header, cells, stimulus, clock_load],
                    {"tstop": f"{1e12 * tstop:.1f}p"}, outputs=(output,))
    data = spice.read_wrdata(folder / output)
    if data["time"][-1] < tstop - 1e-12:
        raise spice.SimulationError(f"{output} ends short of {1e9 * tstop:.2f} ns")
    return data


def walk(header, cells, folder, vdd):
    """Every setting once and back to 0, one step at a time."""
    settings = list(range(SETTINGS)) + [0]
    say(f"phase 0's interpolator walked through {len(settings)} settings")
    data = run_walk(WALK_DECK, header, cells, folder, settings, "interp_walk.dat")
    return walk_figures(data, vdd, settings)


def spacing(header, cells, folder, vdd):
    settings = list(SPACING_SETTINGS)
    say("four interpolators at settings " + ", ".join(str(setting) for setting in settings))
    data = run_walk(SPACING_DECK, header, cells, folder, settings, "interp_spacing.dat")
    return spacing_figures(data, vdd, settings)


def quadrant(header, cells, folder, load=None):
    """Delay from the rise of cka to the buffered output at each weight of quadrant 0.

    The walk runs from weight 0 of quadrant 0 to weight 0 of quadrant 1, one step at
    a time, on a capacitor of load farads, or on a bank's clock gates when none is given.
    """
    folder = Path(folder)
    vdd = clocking.supply_voltage(header)
    settings = list(range(WEIGHTS + 1))
    say(f"quadrant 0 of phase 0's interpolator, {len(settings)} settings")
    data = run_walk(WALK_DECK, header, cells, folder, settings, "interp_walk.dat", load)
    edges = settled_edges(data["time"], data["v(ph0)"], vdd / 2, windows(settings))
    reference = waveform.crossing_time(data["time"], data["v(ck0)"], vdd / 2, True, 0.0)
    delays = unwrapped_delays(edges[:, 0], reference)
    return {f"pi_delay_ps_w{weight}": 1e12 * delay for weight, delay in enumerate(delays)}


def measure(header, cells, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    vdd = clocking.supply_voltage(header)
    say("buffer on a bank's clock gates, each pin on the other instances' input filters")
    figures, delays = walk(header, cells, folder / "walk", vdd)
    say("  delays " + " ".join(f"{1e12 * delay:.1f}" for delay in delays))
    figures.update(spacing(header, cells, folder / "spacing", vdd))
    figures["interp_sim_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return figures


if __name__ == "__main__":
    spice.development_main("interp", measure)
