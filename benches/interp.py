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
from margin import used_sparse  # noqa: E402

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
NOISE_DECK = ROOT / "benches/interp_noise.sp"
SUPPLY_DECK = ROOT / "benches/interp_supply.sp"

# Stages of the sampling edge, a rise of the buffer output, by the node that each drives:
# the node's name in the noise deck, its column in the walk and the direction of its edge.
# The filters of the leading and trailing phases come on their own, since the mixer
# shares the edge between them by weight.
STAGES = (
    ("mix", "v(xpi0.mix)", False),
    ("pi", "v(pi0)", True),
    ("mid", "v(xbuf0.mid)", False),
    ("ph", "v(ph0)", True),
)
FILTERS = ("v(xpi0.slow_a)", "v(xpi0.slow_b)")
NOISE_NODES = ("slow_a",) + tuple(name for name, _, _ in STAGES)

# Each stage's slope is the chord from 0.4 to 0.6 of the supply, centred on its threshold
SLOPE_BAND = 0.1

# A servo holds each noise node within this much of half the supply
NOISE_LEVEL_TOLERANCE = 5e-3

# The noise deck's pins hold weight 8 of quadrant 0, where the DC state stands for any
# weight, because its four pins are tied and both sides of the mixer see one level.
NOISE_SETTING = 8

SUPPLY_STEP = 10e-3
SUPPLY_PERIODS = 4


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


# Jitter from device noise and from the supply

def edge_slope(time, volts, level, rising, near, band, reach=PERIOD / 2):
    """Crossing of level nearest to near (within reach) in one direction, and its slope.

    The slope is the chord between level - band and level + band on the same edge, in
    volts per second and positive for either direction.
    """
    time, volts = waveform._waveform(time, volts, "volts")
    if not (np.isfinite(band) and band > 0):
        raise ValueError(f"slope band of {band} V is not positive")
    crossings = waveform.crossing_times(time, volts, level, rising, time[0])
    crossings = crossings[np.abs(crossings - near) <= reach]
    if crossings.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:.4g} V within {1e12 * reach:.1f} ps "
                         f"of {near:.4g} s")
    centre = float(crossings[np.argmin(np.abs(crossings - near))])
    start_level, stop_level = (level - band, level + band) if rising else (level + band,
                                                                           level - band)
    starts = waveform.crossing_times(time, volts, start_level, rising, time[0])
    stops = waveform.crossing_times(time, volts, stop_level, rising, centre)
    starts = starts[starts <= centre]
    if starts.size == 0 or stops.size == 0:
        raise ValueError(f"the edge at {centre:.4g} s does not span {2 * band:.4g} V")
    return centre, 2 * band / (stops[0] - starts[-1])


def noise_figures(log, vdd):
    """RMS noise of each stage at its own node, in volts, from the noise deck's log."""
    found = spice.figures(log)
    noise = {}
    for node in NOISE_NODES:
        level, rms = spice.need(found, f"noise_level_{node}", f"noise_rms_{node}")
        if not abs(level - vdd / 2) <= NOISE_LEVEL_TOLERANCE:
            raise spice.SimulationError(f"noise node {node} sat at {level:.4f} V, not at half "
                                        f"of {vdd:.3f} V")
        if not (np.isfinite(rms) and rms > 0):
            raise spice.SimulationError(f"noise of node {node} is {rms}")
        noise[node] = rms
    return noise


def edge_jitter(noise, slopes, lead_share):
    """RMS timing error of the sampling edge and its terms, in seconds.

    noise holds each stage's rms noise at its node (slow_a for either filter), and
    slopes the slope of each node at its crossing in V/s, with lead and trail for the
    filters of the two phases. The mixer moves its crossing by lead_share of a shift of
    the leading phase and the rest of one of the trailing phase. Each stage adds its
    noise over its slope, and the terms add in root-sum-square, since the noise of
    each stage is its own.
    """
    if not (isinstance(lead_share, (int, float)) and 0 <= lead_share <= 1):
        raise ValueError(f"lead share {lead_share!r} is not between 0 and 1")
    needed = {"slow_a", *(name for name, _, _ in STAGES)}
    missing = needed - set(noise)
    if missing:
        raise ValueError("no noise for " + ", ".join(sorted(missing)))
    for kind, values in (("noise", noise), ("slope", slopes)):
        for name, value in values.items():
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{kind} of {name} is {value}, not positive")
    shares = {"lead": lead_share, "trail": 1 - lead_share}
    terms = {}
    for side, share in shares.items():
        if share == 0:
            terms[side] = 0.0
            continue
        if side not in slopes:
            raise ValueError(f"no slope for the {side}ing filter")
        terms[side] = share * noise["slow_a"] / slopes[side]
    for name, _, _ in STAGES:
        if name not in slopes:
            raise ValueError(f"no slope for {name}")
        terms[name] = noise[name] / slopes[name]
    return float(np.sqrt(sum(term ** 2 for term in terms.values()))), terms


def walk_jitter(data, vdd, settings, noise):
    """Jitter of the buffer output's rise at each setting of quadrant 0 and the next.

    Each stage's slope comes from the settled edge of its setting's window. Returns the
    rms jitter of each setting and the terms of each, in seconds.
    """
    if len(settings) < WEIGHTS + 1 or list(settings[:WEIGHTS + 1]) != list(range(WEIGHTS + 1)):
        raise ValueError(f"the walk must start with settings 0 to {WEIGHTS} in order")
    missing = [column for column in ("time", *FILTERS, *(column for _, column, _ in STAGES))
               if column not in data]
    if missing:
        raise ValueError("the walk has no " + ", ".join(missing))
    time = data["time"]
    half = vdd / 2
    band = SLOPE_BAND * vdd
    spans = windows(settings)[:WEIGHTS + 1]
    if spans[-1][1] > time[-1]:
        raise ValueError("the run ends before the last setting's window")
    rises = settled_edges(time, data["v(ph0)"], half, spans)[:, 0]
    totals, terms = [], []
    for setting, rise in zip(settings[:WEIGHTS + 1], rises):
        slopes, centres = {}, {}

        # Trace the stages back from the output's rise, each within half a period before
        # it. The reach runs a femtosecond past the rise, so the output's own crossing counts.
        for name, column, rising in STAGES:
            centres[name], slopes[name] = edge_slope(time, data[column], half, rising,
                                                     rise - PERIOD / 4, band, PERIOD / 4 + 1e-15)
        mixed = centres["mix"]

        # filters of the leading and trailing phases, by the mixer's crossing
        quadrant, weight = divmod(setting, WEIGHTS)
        lead_share = (WEIGHTS - weight) / WEIGHTS
        for side, index in (("lead", quadrant), ("trail", quadrant + 1)):
            if side == "trail" and weight == 0:
                continue
            slopes[side] = edge_slope(time, data[FILTERS[index]], half, True, mixed, band,
                                      PERIOD / 2)[1]
        total, found = edge_jitter(noise, slopes, lead_share)
        totals.append(total)
        terms.append(found)
    return np.array(totals), terms


def jitter_figures(totals, terms, noise, settings):
    """Printed figures of the worst setting's jitter, in ps and mV."""
    worst = int(np.argmax(totals))
    figures = {
        "interp_jitter_rms_ps": 1e12 * totals[worst],
        "interp_jitter_best_rms_ps": 1e12 * totals.min(),
        "interp_jitter_setting": settings[worst],
    }
    figures.update({f"interp_jitter_{name}_ps": 1e12 * value
                    for name, value in terms[worst].items()})
    figures.update({f"interp_noise_{node}_mv": 1e3 * value for node, value in noise.items()})
    return figures


def stage_noise(header, cells, folder, vdd):
    """RMS noise of each stage at its threshold from the noise deck, in volts."""
    log = spice.run_bench(NOISE_DECK, folder, [header, cells, BANK_LOAD])
    used_sparse(log, NOISE_DECK.name)
    return noise_figures(log, vdd)


def jitter(header, cells, folder, data, settings, vdd):
    """Jitter of phase 0's interpolator and buffer from their device noise."""
    say(f"  .noise of each stage at its threshold, weight {NOISE_SETTING} of quadrant 0, "
        f"slopes from the walk's settings 0 to {WEIGHTS}")
    noise = stage_noise(header, cells, Path(folder), vdd)
    totals, terms = walk_jitter(data, vdd, settings, noise)
    figures = jitter_figures(totals, terms, noise, settings)
    say(f"  jitter {figures['interp_jitter_best_rms_ps']:.3f} to "
        f"{figures['interp_jitter_rms_ps']:.3f} ps rms over quadrant 0, worst at setting "
        f"{figures['interp_jitter_setting']}")
    return figures


def supply_figures(data, vdd, step, periods=SUPPLY_PERIODS):
    """Delay of the buffer output's rise per mV of the pair's supply, in ps/mV.

    The pair at vdd + step drives ph_high and the pair at vdd - step ph_low, each timed
    at half its own supply in the last period against the rise of src0 at half vdd.
    """
    if not (np.isfinite(step) and step > 0):
        raise ValueError(f"supply step of {step} V is not positive")
    missing = [column for column in ("time", "v(src0)", "v(ph_high)", "v(ph_low)")
               if column not in data]
    if missing:
        raise ValueError("the supply run has no " + ", ".join(missing))
    time = data["time"]
    start = (periods - 1) * PERIOD
    if time[-1] < periods * PERIOD - 1e-12:
        raise ValueError("the run ends before its last period")
    reference = waveform.crossing_time(time, data["v(src0)"], vdd / 2, True, start - 1e-12)
    delays = {}
    for name, supply in (("high", vdd + step), ("low", vdd - step)):
        rise = waveform.crossing_time(time, data[f"v(ph_{name})"], supply / 2, True, reference)
        delays[name] = rise - reference
        if not delays[name] < PERIOD:
            raise ValueError(f"ph_{name} rises a period or more after src0")
    return 1e12 * (delays["high"] - delays["low"]) / (2e3 * step)


def supply_sensitivity(header, cells, folder, vdd):
    say(f"  pair at {1e3 * SUPPLY_STEP:g} mV above and below the supply, weight "
        f"{NOISE_SETTING} of quadrant 0")
    folder = Path(folder)
    tstop = SUPPLY_PERIODS * PERIOD + WINDOW_EXTRA
    spice.run_bench(SUPPLY_DECK, folder, [header, cells, BANK_LOAD],
                    {"tstop": f"{1e12 * tstop:.1f}p", "supply_step": SUPPLY_STEP},
                    outputs=("interp_supply.dat",))
    data = spice.read_wrdata(folder / "interp_supply.dat")
    found = supply_figures(data, vdd, SUPPLY_STEP)
    say(f"  delay {found:+.4f} ps per mV of supply")
    return {"interp_supply_ps_per_mv": found}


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
    figures, delays = walk_figures(data, vdd, settings)
    figures.update(jitter(header, cells, Path(folder) / "noise", data, settings, vdd))
    return figures, delays


def spacing(header, cells, folder, vdd):
    settings = list(SPACING_SETTINGS)
    say("four interpolators at settings " + ", ".join(str(setting) for setting in settings))
    data = run_walk(SPACING_DECK, header, cells, folder, settings, "interp_spacing.dat")
    return spacing_figures(data, vdd, settings)


def quadrant(header, cells, folder, load=None):
    """Delay from the rise of cka to the buffered output at each weight of quadrant 0.

    The walk runs from weight 0 of quadrant 0 to weight 0 of quadrant 1, one step at
    a time, on a capacitor of load farads, or on a bank's clock gates when none is given.
    On the bank's clock gates the jitter from device noise comes with it, because the
    noise deck carries that load.
    """
    folder = Path(folder)
    vdd = clocking.supply_voltage(header)
    settings = list(range(WEIGHTS + 1))
    say(f"quadrant 0 of phase 0's interpolator, {len(settings)} settings")
    data = run_walk(WALK_DECK, header, cells, folder, settings, "interp_walk.dat", load)
    edges = settled_edges(data["time"], data["v(ph0)"], vdd / 2, windows(settings))
    reference = waveform.crossing_time(data["time"], data["v(ck0)"], vdd / 2, True, 0.0)
    delays = unwrapped_delays(edges[:, 0], reference)
    figures = {f"pi_delay_ps_w{weight}": 1e12 * delay for weight, delay in enumerate(delays)}
    if load is None:
        figures.update(jitter(header, cells, folder / "noise", data, settings, vdd))
    return figures


def measure(header, cells, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    vdd = clocking.supply_voltage(header)
    say("buffer on a bank's clock gates, each pin on the other instances' input filters")
    figures, delays = walk(header, cells, folder / "walk", vdd)
    say("  delays " + " ".join(f"{1e12 * delay:.1f}" for delay in delays))
    figures.update(spacing(header, cells, folder / "spacing", vdd))
    figures.update(supply_sensitivity(header, cells, folder / "supply", vdd))
    figures["interp_sim_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return figures


if __name__ == "__main__":
    spice.development_main("interp", measure)
