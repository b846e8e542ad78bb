#!/usr/bin/env python3
# Swetra sign-off benches

import os
import resource
import sys
from pathlib import Path

import numpy as np
import scipy.signal

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from swetra import fit, measure, prbs, spice  # noqa: E402
import clocking  # noqa: E402
import frontend  # noqa: E402
import interp  # noqa: E402
import margin  # noqa: E402
import offset  # noqa: E402
import scan  # noqa: E402
import slicer  # noqa: E402
import training  # noqa: E402
from swetra import ami  # noqa: E402

UI = 62.5e-12
PERIOD = 4 * UI
BIT_RATE = 2 / UI

# The bits of 136 symbols are compared, one PRBS7 period and more, and the eye is taken
# over the 128 symbols sent after the first 32, which also spans a period.
SYMBOLS = 136
TAIL_SYMBOLS = 24

COMMON_MODE = 0.55
LEVEL_STEP = 0.075
EDGE = 10e-12
# The interpolators' input filters hold the phases within 0.7 ps of their settled edges
# from the second period on, and the first symbol reaches the slicers some 80 ps after it
# leaves, so the transmitter idles for two periods at least.
LEAD = 0.5e-9
SKIP = 32
BEHAVIOURAL = ("a", "b", "e", "f", "g", "h", "s", "w")
FULL_POSITIVE = 255
FULL_NEGATIVE = 127
BANK_SUPPLIES = ["vctle", "vbank", "vlatch", "vdemux", "vclk", "vpi"]

# Each phase toggle divides its phase by two. A rise more than 25 ps off 500 ps after the
# one before, or a gap that long at either end of the run, counts the toggle as stopped.
TOGGLE_PERIOD = 2 * PERIOD
TOGGLE_TOLERANCE = 25e-12

# The raw offsets of the lane's slicers lay within 0.13 mV of the skews' slope at tt and
# ss_hot, so each is bisected from half a millivolt and a fiftieth of its prediction
RAW_MARGIN_MV = 0.5
RAW_SHARE = 0.02

# Interpolator setting of the bank map. The model's clk_insertion_ps is the delay at this
# setting, and the bank map measures it.
REFERENCE_SETTING = 0
TRIM_NODES = (["bias", "biasp", "biasn"] + [f"gatep{bit}" for bit in range(7)]
              + [f"gaten{bit}" for bit in range(7)])
# Front-end nodes of the operating-point deck (its names) and where each sits in the lane
FRONT_END_NODES = {
    **{node: f"xafe.xctle.{node}"
       for node in ("bias", "sp", "sn", "x0", "y0", "x1", "y1", "x2", "y2", "calb")},
    "ctap": "xafe.xpad.ctap",
    **{node: f"xafe.{node}" for node in ("inp", "inn", "cp", "cn")},
}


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


def front_end(header, cells, folder):
    """Pad and CTLE figures, and the model's fit of them from the same AC and DC runs."""
    stages = spice.Stages("frontend")
    say("pad termination and CTLE")
    values = frontend.measure(header, cells, folder / "frontend", steps=False)
    stages.done("AC and DC runs")
    say("model fit of the pad and CTLE to the same runs")
    values.update(frontend.model_fit(folder / "frontend", values["cal_residual_mv"]))
    stages.done("model fit")
    return values


def trim(header, cells, folder):
    """One slicer's trim transfer at every word that the model is built from."""
    stages = spice.Stages("trim")
    say("slicer trim transfer")
    transfer = {}
    values = slicer.trim(header, cells, folder / "slicer", transfer)
    values.update({f"trim_mv_w{word}": transfer[word] for word in sorted(transfer)})
    stages.done("trim transfer")
    return values


def model_of_corner(figures, transfer, folder):
    """Model parameters of this corner, the channel's impulse response and the model."""
    say("receiver model fitted to the block runs of this corner")
    values, checks = training.model_values(figures, transfer, folder / "frontend")
    response, step, channel_path = training.channel_response(folder)
    model = ami.load()
    values["seed"] = training.NOISE_SEED
    checks.update({
        "model_return_loss_db": fit.pad_return_loss_db(values["rterm_ohm"], values["cpad_ff"]),
        "model_ctle_peaking_db": fit.ctle_peaking_db(
            *(values[f"ctle_{name}_7"] for name in ("gain", "zero_ghz", "pole1_ghz", "pole2_ghz"))),
    })
    return values, checks, (model, response, step, channel_path)


def trained_margin(header, cells, folder, model_run, point, figures, noise_free=False, known=None):
    """Statistical eye at 1e-12 at the trained CTLE code, and its margin where the setting samples.

    point holds the model's parameters at the trained code and setting, with the forwarded
    clock's skew as ck_phase_ps. The margin is taken where bank 0 samples at that setting,
    beside the best phase of the same eye, and the peak-distortion eye of the code is
    printed with it. With noise_free set, the margin of the same eye without noise is
    added. A dict passed as known gains the eye and its terms under the code. Returns the
    eye and its figures.
    """
    model, response, step, _ = model_run
    code = int(point["ctle_code"])
    folder = Path(folder) / "margin"
    terms = margin.eye_terms(header, cells, folder, point, figures)
    eye, printed = margin.statistical_eye(model, response, step, point, terms, folder,
                                          margin.corner_name(header))
    if known is not None:
        known[code] = {"eye": eye, "terms": terms}
    instant = margin.nearest_instant(eye, training.sample_instant_ps(point))
    values = margin.estimate(eye, printed, instant)
    offset = instant - values["margin_phase_ps"]
    say(f"  trained code {code}, setting {int(point['pi_setting'])}: bank 0 samples "
        f"{offset:+.1f} ps from the best phase, margin {values['margin_1e12_mv']:.2f} mV "
        f"({values['margin_1e12_best_mv']:.2f} mV at the best phase)")
    values.update({
        "trained_instant_ps": instant,
        "trained_best_offset_ps": offset,
        "trained_best_error_ps": abs(offset),
    })
    if noise_free:
        quiet = margin.analyse_code(model, response, step, point, {**terms, "noise": 0.0}, code)
        values["margin_1e12_noise_free_mv"] = 1e3 * margin.margin_at(quiet, instant)

    pda = training.peak_distortion(model, response, step, point, code)
    values.update({
        "pda_eye_height_mv": 1e3 * pda.worst_height,
        "pda_eye_width_ps": 1e12 * pda.worst_width,
        "pda_best_height_ps": 1e12 * pda.phase - training.EDGE_PS / 2,
        "pda_centre_ps": 1e12 * pda.centre - training.EDGE_PS / 2,
    })
    return eye, values


def trained_codes(trained):
    """CTLE code, setting and eye-search figures of a training run on the model."""
    code = int(trained["train_ctle_code"])
    values = {
        "train_ctle_code": code,
        "train_phase": int(trained["train_phase"]),
        "eye_run_steps": trained[f"eye_run_code{code}"],
        "eye_run_ps": 1e12 * interp.STEP * trained[f"eye_run_code{code}"],
    }
    for other in training.CODES:
        values[f"eye_run_code{other}"] = trained[f"eye_run_code{other}"]
    say(f"  eye search: code {code}, setting {values['train_phase']}, passing run "
        f"{values['eye_run_steps']:.0f} steps ({values['eye_run_ps']:.1f} ps)")
    return values


def spread_training(header, cells, folder, model_run, model_values, offsets, known):
    """Cold training at the spread skews, each trained point judged on its code's statistical eye.

    known maps a CTLE code to its statistical eye and terms, and gains every code that a
    skew trains to, so each eye is computed once.
    """
    model, response, step, channel_path = model_run
    skews = training.spread_skews_ps()
    say(f"logic around the model at {len(skews)} skews spread over the period from seed "
        f"{training.SPREAD_SEED}")
    folder = Path(folder) / "spread"
    points = []
    for index, skew in enumerate(skews):
        _, trained = training.train_at_skew(model_values, offsets, channel_path,
                                            folder / f"skew{index}", skew=skew)
        point = {"skew_ps": skew,
                 "done": trained["train_done"] == 1 and trained["eye_timeout"] == 0}
        points.append(point)
        if not point["done"]:
            say(f"  skew {skew:.1f} ps: training did not finish")
            continue

        # Statistical eye of a code not yet analysed, on the slicer noise already simulated
        trained_values = training.trained_point(model_values, trained, skew)
        code = trained_values["ctle_code"]
        if code not in known:
            template = next(iter(known.values()))["terms"]
            terms = margin.terms_at_code(header, cells, folder / f"code{code}", trained_values,
                                         template, code)
            known[code] = {"eye": margin.analyse_code(model, response, step, trained_values,
                                                      terms, code),
                           "terms": terms}
        eye = known[code]["eye"]

        instant = margin.nearest_instant(eye, training.sample_instant_ps(trained_values))
        point.update({
            "code": code,
            "setting": trained_values["pi_setting"],
            "margin_mv": 1e3 * margin.margin_at(eye, instant),
            "best_error_ps": abs(instant - margin.sample_ps(eye.phase)),
            "word_clocks": trained["train_word_clocks"],
        })
        say(f"  skew {skew:.1f} ps: code {code}, setting {point['setting']}, margin "
            f"{point['margin_mv']:.2f} mV, {instant - margin.sample_ps(eye.phase):+.1f} ps from "
            f"the best phase, {point['word_clocks']:.0f} word clocks")
    return margin.spread_figures(points)


def blocks(header, cells, folder):
    values = {}
    stages = spice.Stages("blocks")
    say("channel loss")
    values.update(channel_loss(header, cells, folder))
    say("pad termination and CTLE")
    values.update(frontend.measure(header, cells, folder / "frontend"))
    stages.done("channel and front end")
    say("slicer, trim and latch")
    transfer, slicer_values = slicer.measure(header, cells, folder / "slicer",
                                             opposite_mv=values["ctle_peak_out_mv"])
    values.update(slicer_values)
    stages.done("slicer")
    say(f"trim gain of slicers skewed by {slicer.GAIN_DELVTRAND_MV:g} mV of delvtrand each way")
    values.update(offset.trim_gain(header, cells, folder / "gain", transfer)[0])
    stages.done("trim gain")
    values.update(frontend.sampling(header, cells, folder / "sampling", values["aperture_ps"]))
    stages.done("sampling gain")
    say("clock buffers, decoder and demux")
    values.update(clocking.measure(header, cells, folder / "clocking"))
    stages.done("clocking")

    say("interpolator transfer over one quadrant for the model")
    values.update(interp.quadrant(header, cells, folder / "interp"))
    stages.done("interpolator quadrant")

    # Model of this corner, printed for the .ami file with the trained code, setting and skew
    model_values, checks, model_run = model_of_corner(values, transfer, folder)
    stages.done("model")
    values.update(checks)
    values.update({f"ami_{name}": value for name, value in model_values.items()})
    channel_path = model_run[3]

    # Cold training with the eye search and wake on the model, with the named seed's
    # offsets and the forwarded clock at the named seed's skew
    offsets = training.seeded_offsets()
    say(f"logic around the model: cold training and wake, offsets of "
        f"{training.OFFSET_SIGMA_MV:g} mV sigma from seed {training.MISMATCH_SEED}, "
        f"forwarded clock {training.seeded_skew_ps():.1f} ps after a symbol from seed "
        f"{training.SKEW_SEED}")
    skew, trained = training.train_at_skew(model_values, offsets, channel_path,
                                           folder / "training",
                                           trace=folder / "training" / "trace.csv")
    stages.done("training")
    values.update(trained_codes(trained))
    values["skew_ps"] = skew
    values["offset_seeded_max_mv"] = max(abs(value) for value in offsets.values())
    for name in ("train_word_clocks", "wake_word_clocks", "train_done", "timeout",
                 "errors_after_done"):
        values[name] = trained[name]

    # Margin where the lane samples, at the trained code and setting. A training that never
    # finished leaves no trained point, and the margin rows then have no figure.
    if trained["train_done"] != 1 or trained["eye_timeout"] != 0:
        say("  training on the model did not finish, so there is no trained code and setting")
        return values
    point = training.trained_point(model_values, trained, skew)
    values.update({f"ami_{name}": point[name] for name in ("ctle_code", "pi_setting",
                                                           "ck_phase_ps")})
    known = {}
    values.update(trained_margin(header, cells, folder, model_run, point, values,
                                 noise_free=True, known=known)[1])
    stages.done("statistical eye at the trained code and setting")

    # Margin scan by the logic round the trained point, against the model's expected counts
    values.update(scan.run(point, folder / "training" / "train.params", channel_path, model_run,
                           folder / "scan", margin.corner_name(header)))
    stages.done("margin scan")

    # Training at skews spread over the period, from a seed of their own
    values.update(spread_training(header, cells, folder, model_run, model_values, offsets, known))
    stages.done("training at spread skews")
    return values


# Transmitter

def sent_symbols():
    return prbs.gray_symbols(prbs.prbs7(2 * (SYMBOLS + TAIL_SYMBOLS)))


def write_transmitter(path, levels, start):
    """Sources of the far end: 0.45 Vppd into a matched load, 10 ps edges.

    Each side is a behavioural source on the PWL of its levels, because the corners of a
    PWL source are breakpoints that cut the lane's step.
    """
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
        points = [f"{time:.4e}, {COMMON_MODE + sign * LEVEL_STEP * value:.5f}"
                  for time, value in zip(times, values)]
        wrapped = [", ".join(points[first:first + 6]) for first in range(0, len(points), 6)]
        return f"{name} {name[1:]}_src 0 V = pwl(time,\n+ " + ",\n+ ".join(wrapped) + ")"

    Path(path).write_text(f"* Far-end transmitter, first symbol at {start:.6e} s\n"
                          + source("Btxp", 1) + "\n" + source("Btxn", -1) + "\n")
    return Path(path)


def tx_start(path):
    """Time of the first symbol written by write_transmitter."""
    words = Path(path).read_text().split("\n", 1)[0].split()
    if words[-1] != "s" or "at" not in words:
        raise ValueError(f"{path} does not state its first symbol")
    return float(words[-2])


# Lane

def read_lane(path, tstop):
    """Lane waveforms, refused when the transient stopped short of tstop."""
    data = spice.read_wrdata(path)
    if data["time"][-1] < tstop - 1e-12:
        raise spice.SimulationError(f"{path} ends at {1e9 * data['time'][-1]:.3f} ns, "
                                    f"short of {1e9 * tstop:.3f} ns")
    return data


def received_symbols(data, words=4):
    """Symbols on dout at each clk2g rise, refused with fewer than words rises."""
    clock = data["v(clk2g)"]
    time = data["time"]
    half = 0.5 * clock.max()
    edges = []
    above = clock > half
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        fraction = (half - clock[index]) / (clock[index + 1] - clock[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    if len(edges) < words:
        raise spice.SimulationError(f"clk2g rose {len(edges)} times, fewer than {words}")
    levels = []
    for edge in edges:
        bits = [np.interp(edge, time, data[f"v(dout{bit})"]) > half for bit in range(16)]
        pairs = [(int(bits[2 * j]), int(bits[2 * j + 1])) for j in range(8)]
        levels += list(prbs.gray_symbols(np.array(pairs).ravel()))
    return np.array(levels), np.array(edges)


def mismatch_params(mismatch):
    """Deck parameters that give each slicer of the lane its threshold mismatch."""
    missing = [name for name in training.SLICERS if name not in mismatch]
    if missing:
        raise ValueError("no mismatch for " + ", ".join(missing))
    return {f"mismatch_{name}": f"{mismatch[name]:.6g}" for name in training.SLICERS}


def bank_map(header, cells, folder, mismatch):
    """Force each bank to its own level and check where it lands on dout."""
    run_folder = folder / "bank_map"
    run_folder.mkdir(parents=True, exist_ok=True)
    tx = write_transmitter(run_folder / "tx_source.sp", [0], 0.1e-9)
    forced = {0: -3, 1: -1, 2: 1, 3: 3}

    # dout carries forced decisions from the third clk2g rise (1.03 to 1.08 ns), and that
    # word, each bank twice, is compared
    tstop = 1.2e-9
    params = {"tstop": f"{tstop:.4e}", "ctle_code": 0, "pi_setting": REFERENCE_SETTING,
              **mismatch_params(mismatch)}
    trims = {}
    for bank, level in forced.items():
        decisions = {"lo": level > -2, "mid": level > 0, "hi": level > 2}
        for name, above in decisions.items():
            trims[f"b{bank}{name}"] = FULL_NEGATIVE if above else FULL_POSITIVE
            params[f"trim_{name}{bank}"] = trims[f"b{bank}{name}"]
    settled = start_conditions(header, cells, run_folder / "start", trims, 0)
    spice.run_bench(BENCHES / "lane.sp", run_folder,
                    lane_includes(header, cells, tx) + [settled], params, outputs=("lane.dat",))
    data = read_lane(run_folder / "lane.dat", tstop)
    received, _ = received_symbols(data, words=3)
    expected = np.array([forced[symbol % 4] for symbol in range(len(received))])
    settled = slice(len(received) - 8, len(received))
    wrong = prbs.symbol_bits(received[settled]) != prbs.symbol_bits(expected[settled])

    # bank 0 opens on ck1, taken one period in at the pins and at the slicers
    half = 0.5 * data["v(xafe.ph1)"].max()
    pin = measure.crossing_time(data["time"], data["v(ck1)"], half, True, PERIOD)
    opening = measure.crossing_time(data["time"], data["v(xafe.ph1)"], half, True, PERIOD)
    return {"bank_map_errors": int(np.count_nonzero(wrong)),
            "ck1_pin_ps": 1e12 * (pin - PERIOD),
            "window_open_ps": 1e12 * (opening - PERIOD),
            "clk_insertion1_ps": 1e12 * (opening - pin)}


def model_inputs(header, cells, folder, stages):
    """Block runs that the model of this corner takes its parameters from.

    The clock buffer's insertion delay comes from the bank map, which runs the
    buffers under their lane loads. The skews' slope of offset per mV of delvtrand
    comes back for the raw offsets' brackets. stages prints the CPU of each run.
    """
    figures = {}
    say("pad termination and CTLE for the model")
    figures.update(frontend.measure(header, cells, folder / "frontend", steps=False))
    stages.done("front end for the model")
    say("slicer trim, aperture, kick and noise for the model")
    transfer, slicer_values = slicer.model_figures(header, cells, folder / "slicer")
    figures.update(slicer_values)
    stages.done("slicer for the model")
    say(f"trim gain of slicers skewed by {slicer.GAIN_DELVTRAND_MV:g} mV of delvtrand each way")
    gain, skew_slope = offset.trim_gain(header, cells, folder / "gain", transfer)
    figures.update(gain)
    stages.done("trim gain")
    figures.update(frontend.sampling(header, cells, folder / "sampling", figures["aperture_ps"]))
    stages.done("sampling gain")
    say("interpolator transfer over one quadrant for the model")
    figures.update(interp.quadrant(header, cells, folder / "interp"))
    stages.done("interpolator quadrant")
    return transfer, figures, skew_slope


def raw_offsets(header, cells, folder, slope, nominal):
    """delvtrand in volts and raw offset in mV of the twelve slicers, by slicer name.

    Each threshold is bisected from a bracket round the offset that the skews' slope
    predicts, and a bracket that misses widens as the offset bench's do.
    """
    mismatch = offset.mismatch_volts()
    raw = {}
    for name, volts in mismatch.items():
        predicted = slope * 1e3 * volts
        threshold = offset.threshold_mv(header, cells, Path(folder) / name, offset.ZERO_WORD,
                                        volts, nominal + predicted,
                                        RAW_MARGIN_MV + RAW_SHARE * abs(predicted))
        raw[name] = threshold - nominal
        say(f"  {name}: delvtrand {1e3 * volts:+6.2f} mV, raw offset {raw[name]:+6.2f} mV "
            f"({predicted:+6.2f} mV predicted)")
    return mismatch, raw


def transmitter_wave(levels, start, step, stop):
    """Far-end differential voltage into a matched load, as write_transmitter drives it."""
    time = step * np.arange(int(round(stop / step)) + 1)
    edges = start + UI * np.arange(len(levels))
    wave = np.zeros_like(time)
    previous = 0.0
    for edge, level in zip(edges, levels):
        ramp = np.clip((time - edge) / EDGE, 0.0, 1.0)
        wave += (level - previous) * ramp
        previous = level
    return time, LEVEL_STEP * wave


def channel_nodes(path=ROOT / "channel/channel.sp"):
    """Inner nodes of the channel subcircuit, its ports and ground left out."""
    nodes = set()
    ports = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports.update(words[2:])
        elif words[0][0].upper() in "RLC":
            nodes.update(words[1:3])
    nodes -= ports | {"0"}
    if not nodes:
        raise spice.SimulationError(f"no inner nodes in {path}")
    return sorted(nodes)


def start_conditions(header, cells, folder, trims, code):
    """Initial conditions that start the lane's slow nodes at their operating point.

    The lane starts with uic, so every node would start at zero. The trim
    references (2.5 uA into their bias lines), the CTLE's mirror and capacitor
    plates (50 k holding resistors) and the channel's common mode settle in a
    nanosecond or more, longer than the idle lead, and the first symbols would
    be sliced on an unsettled front end. Each is set here to its DC operating
    point: the trims at each word used, the pad termination and CTLE at the
    lane's code with the pads at the transmitter's common mode, and every node
    of the channel at that common mode.
    """
    folder = Path(folder)
    quiescent = {}
    for word in sorted(set(trims.values())):
        log = spice.run_bench(BENCHES / "lane_trim_op.sp", folder / f"word{word}",
                              [header, cells], {"word": word})
        nodes = {name[len("trim_"):]: value for name, value in spice.figures(log).items()
                 if name.startswith("trim_")}
        spice.need(nodes, *TRIM_NODES)
        quiescent[word] = nodes
    log = spice.run_bench(BENCHES / "lane_ctle_op.sp", folder / "ctle",
                          [header, cells], {"ctle_code": code, "common_mode": COMMON_MODE})
    front = {name[len("start_"):]: value for name, value in spice.figures(log).items()
             if name.startswith("start_")}
    spice.need(front, *FRONT_END_NODES)

    lines = ["* Slow nodes of the lane at their operating point"]
    for name, word in trims.items():
        bank, level = name[1], name[2:]
        for node in TRIM_NODES:
            lines.append(f".ic v(xafe.xbank{bank}.xt{level}.{node})={quiescent[word][node]:.6g}")
    for name, node in FRONT_END_NODES.items():
        lines.append(f".ic v({node})={front[name]:.6g}")
    for node in ["txp_src", "txn_src", "txp", "txn", "padp", "padn"]:
        lines.append(f".ic v({node})={COMMON_MODE:.6g}")
    for node in channel_nodes():
        lines.append(f".ic v(xchannel.{node})={COMMON_MODE:.6g}")
    path = folder / "start_conditions.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def transmitter_start(ck1_pin, skew, start_after=LEAD):
    """First symbol's start that puts ck1's rise at the pins skew after a symbol's mid-rise.

    The start moves by whole periods to the first one at or after start_after.
    """
    start = ck1_pin - EDGE / 2 - skew
    while start < start_after:
        start += PERIOD
    return start


def ck1_skew(time, ck1, start, level):
    """Rise of ck1 at the pins after the first symbol's mid-rise, within one period."""
    rise = measure.crossing_time(time, ck1, level, True, start)
    return (rise - start - EDGE / 2) % PERIOD


def nearest(offset):
    """A time offset taken to the nearest symbol, within half a UI."""
    return (offset + UI / 2) % UI - UI / 2


def model_eye(model, values, response, step, levels, start, stop):
    """The model's slicer-input eye over exactly the lane's symbols from idle."""
    time, far_end = transmitter_wave(levels, start, step, stop)
    pad = scipy.signal.fftconvolve(far_end, response)[:time.size]
    wave, _ = ami.getwave(model, pad, step, values)
    return measure.eye(time, wave, UI, levels, start, skip=SKIP)


def toggle_figures(data, start, vdd):
    """Rises, mean period and state of each phase toggle from start to the end of the run."""
    time = data["time"]
    figures = {}
    stopped = 0
    for number in range(4):
        name = f"v(tog{number})"
        if name not in data:
            raise spice.SimulationError(f"the lane wrote no {name}")
        rises = measure.crossing_times(time, data[name], vdd / 2, True, start)

        # gaps between rises, and from the start and to the end of the run
        gaps = np.diff(np.concatenate(([start], rises, [time[-1]])))
        intervals = gaps[1:-1]
        runs = (intervals.size > 0
                and np.all(np.abs(intervals - TOGGLE_PERIOD) <= TOGGLE_TOLERANCE)
                and max(gaps[0], gaps[-1]) <= TOGGLE_PERIOD + TOGGLE_TOLERANCE)
        stopped += not runs

        # a toggle with fewer than two rises gets the whole run as its period
        period = intervals.mean() if intervals.size else time[-1] - start
        figures[f"toggle{number}_rises"] = int(rises.size)
        figures[f"toggle{number}_period_ps"] = 1e12 * float(period)
    figures["toggles_stopped"] = stopped
    return figures


def waveform_figures(data, start, transmitted, aperture, vdd, rspread):
    """Bits, eyes, common mode and energy of a lane run, and bank 0's first sampling instant.

    transmitted holds every symbol sent from start, of which the first SYMBOLS are compared.
    """
    values = {}

    # Bits against those sent
    received, _ = received_symbols(data)
    result = prbs.compare_symbols(transmitted[:SYMBOLS], received,
                                  max_latency=len(received) - SYMBOLS)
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

    # Bank 0's sampling instant, the window opening plus the aperture, against the eye centre
    phase1 = data["v(xafe.ph1)"]
    opening = measure.crossing_time(data["time"], phase1, 0.5 * phase1.max(), True, start)
    instant = opening + aperture
    values["sample_offset_ps"] = 1e12 * nearest(instant - start - eye.centre_time_offset)

    # Opening of the waveform where each compared symbol is sampled
    phases = [data[f"v(xafe.ph{number})"] for number in range(4)]
    instants = measure.sampling_instants(data["time"], phases, aperture)
    instants, decided = measure.decided_symbols(instants, start, UI, eye.centre_time_offset,
                                                SKIP, SYMBOLS)
    sampled = measure.opening_at(data["time"], volts, instants, transmitted[decided])
    values["eye_sampled_height_mv"] = 1e3 * sampled.worst_opening
    for number, name in enumerate(("lower", "centre", "upper")):
        values[f"eye_{name}_sampled_height_mv"] = 1e3 * sampled.openings[number]

    # Common mode at the slicer inputs over the compared symbols
    t_start = start + SKIP * UI
    t_stop = start + SYMBOLS * UI
    values["lane_cm_pp_mv"] = 1e3 * measure.common_mode_swing(
        data["time"], data["v(xafe.cp)"], data["v(xafe.cn)"], t_start, t_stop)

    # Energy over the compared symbols
    split = {}
    for supply, block in zip(BANK_SUPPLIES, ("ctle", "slicers", "latches", "demux", "clocks",
                                             "interpolators")):
        split[block] = measure.energy_per_bit(data["time"], -data[f"i({supply})"],
                                              vdd, BIT_RATE, t_start, t_stop)
    pad = data["v(padp)"] - data["v(padn)"]
    split["termination"] = measure.energy_per_bit(data["time"], pad ** 2 / (100 * rspread),
                                                  1.0, BIT_RATE, t_start, t_stop)
    values["energy_pj_per_bit"] = 1e12 * sum(split.values())
    for block, energy in split.items():
        values[f"energy_{block}_pj_per_bit"] = 1e12 * energy
    return values, eye, instant


def lane(header, cells, folder):
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    stages = spice.Stages("lane")
    transfer, figures, skew_slope = model_inputs(header, cells, folder, stages)

    # Slicer mismatch of the named seed, raw offsets on the transistors
    mismatch, raw = raw_offsets(header, cells, folder / "offset", skew_slope,
                                transfer[offset.ZERO_WORD])
    say("  raw offsets " + ", ".join(f"{name} {raw[name]:+.1f} mV" for name in training.SLICERS))
    stages.done("raw offsets")

    say("bank to dout mapping with forced decisions")
    values = bank_map(header, cells, folder, mismatch)
    figures["clk_insertion1_ps"] = values["clk_insertion1_ps"]
    stages.done("bank map")

    model_values, checks, model_run = model_of_corner(figures, transfer, folder)
    model, response, step, channel_path = model_run
    values.update(checks)
    stages.done("model")

    # Cold training with the eye search on the model of this corner, with the raw offsets of
    # the lane's slicers and the forwarded clock at the seeded skew
    offsets = {f"offset_mv_{name}": raw[name] for name in training.SLICERS}
    say(f"logic around the model: cold training with the eye search, raw offsets, forwarded "
        f"clock {training.seeded_skew_ps():.1f} ps after a symbol from seed {training.SKEW_SEED}")
    skew, trained = training.train_at_skew(model_values, offsets, channel_path,
                                           folder / "training")
    point = training.trained_point(model_values, trained, skew)
    code, setting = point["ctle_code"], point["pi_setting"]
    values.update(trained_codes(trained))
    trims = {name: int(trained[f"trim_{name}"]) for name in training.SLICERS}
    say("  trim words " + ", ".join(f"{name} {word}" for name, word in trims.items()))
    stages.done("training")

    statistical, margins = trained_margin(header, cells, folder, model_run, point, figures)
    values.update(margins)
    stages.done("statistical eye")
    levels = sent_symbols()

    # ck1 at the pins the seeded skew after a symbol, as in training
    ck1_pin = 1e-12 * values["ck1_pin_ps"]
    start = transmitter_start(ck1_pin, 1e-12 * skew)
    transmitted = levels[:SYMBOLS + TAIL_SYMBOLS]
    tstop = start + (SYMBOLS + TAIL_SYMBOLS) * UI

    # Whole transistor deck
    run_folder = folder / "lane"
    run_folder.mkdir(parents=True, exist_ok=True)
    tx = write_transmitter(run_folder / "tx_source.sp", transmitted, start)
    params = {"tstop": f"{tstop:.4e}", "ctle_code": code, "pi_setting": setting,
              **mismatch_params(mismatch)}
    for name, word in trims.items():
        bank, level = name[1], name[2:]
        params[f"trim_{level}{bank}"] = word
    say(f"transistor lane: {len(transmitted)} symbols, {1e9 * tstop:.2f} ns, code {code}, "
        f"setting {setting}")
    census = transistor_census(cells)
    say("simulated as transistor netlists: " + ", ".join(
        f"{block} ({count} transistors)" for block, count in census.items()))
    settled = start_conditions(header, cells, folder / "start", trims, code)
    stages.done("start conditions")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run_bench(BENCHES / "lane.sp", run_folder,
                    lane_includes(header, cells, tx) + [settled], params,
                    outputs=("lane.dat",))
    values["lane_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    stages.done("transistor lane")
    data = read_lane(run_folder / "lane.dat", tstop)

    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    rspread = float(os.environ.get("SIGNOFF_RSPREAD", "1"))
    aperture = 1e-12 * model_values["aperture_ps"]
    waveform, eye, instant = waveform_figures(data, start, transmitted, aperture, vdd, rspread)
    values.update(waveform)
    half = 0.5 * data["v(xafe.ph1)"].max()
    values["lane_ck1_skew_ps"] = 1e12 * ck1_skew(data["time"], data["v(ck1)"], start, half)

    # Phase toggles for clock_lost
    values.update(toggle_figures(data, start, vdd))
    for number in range(4):
        say(f"  toggle {number}: {values[f'toggle{number}_rises']} rises, period "
            f"{values[f'toggle{number}_period_ps']:.1f} ps against {1e12 * TOGGLE_PERIOD:.0f} ps")
    say(f"  {values['toggles_stopped']} of 4 toggles stopped")

    # Sampling instant against the statistical eye's best phase at the trained code
    best = 1e-12 * margins["margin_phase_ps"]
    after_best = nearest(instant - start - EDGE / 2 - best)
    values["sample_best_offset_ps"] = 1e12 * after_best
    values["sample_instant_ps"] = 1e12 * (best + after_best)
    values["margin_1e12_lane_mv"] = 1e3 * margin.margin_at(statistical,
                                                           values["sample_instant_ps"])
    say(f"  bank 0 samples {values['sample_offset_ps']:+.1f} ps after the lane's eye centre and "
        f"{values['sample_best_offset_ps']:+.1f} ps after the statistical eye's best phase, "
        f"margin {values['margin_1e12_lane_mv']:.2f} mV there")

    # Model against the lane, like with like (R7)
    say("model eye over the lane's symbols at the lane's phase")
    played = {**point, **offsets, "noise_mv": 0.0, "ck_phase_ps": 1e12 * ck1_pin,
              **{f"trim_{name}": word for name, word in trims.items()}}
    modelled = model_eye(model, played, response, step, transmitted, start, tstop)
    values["model_eye_height_mv"] = 1e3 * modelled.worst_height
    values["model_eye_width_ps"] = 1e12 * modelled.worst_width
    difference = 100 * (modelled.worst_height - eye.worst_height) / eye.worst_height
    values["model_eye_difference_pct"] = difference
    values["model_eye_error_pct"] = abs(difference)
    stages.done("model eye")

    values["lane_ctle_code"] = code
    values["lane_pi_setting"] = setting
    values["lane_skew_ps"] = skew
    values.update({f"lane_trim_{name}": word for name, word in trims.items()})
    values.update({f"lane_raw_offset_mv_{name}": raw[name] for name in training.SLICERS})
    say(f"lane at {corner}: {values['prbs_errors']} errors in {values['prbs_bits']} bits")
    return values


def logic(folder):
    """Logic bench around the model at its tt defaults, and the Icarus reset test."""
    values = training.ami_defaults()
    values.update(training.seeded_offsets())
    say(f"logic bench cases around the model, tt defaults of {training.AMI_FILE.name}")
    _, _, channel_path = training.channel_response(folder)
    params = training.write_parameters(folder / "cases.params", values)
    text, figures = training.run_logic_bench(
        ["--mode", "cases", "--params", str(params), "--channel", str(channel_path)],
        folder, "cases")
    for line in text.splitlines():
        if line.startswith("case "):
            say("  " + line)
    failures, cases = spice.need(figures, "failures", "cases")
    say("Icarus reset test of rx_logic")
    unknown = training.reset_test(folder)
    return {"failures": failures, "cases": cases, "reset_unknown_outputs": unknown}


def main():
    benches = ("frontend", "trim", "blocks", "lane", "logic", "offset", "interp")
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit("usage: swetra_bench.py " + "|".join(benches))
    header, cells, folder = environment()
    if sys.argv[1] == "frontend":
        values = front_end(header, cells, folder)
    elif sys.argv[1] == "trim":
        values = trim(header, cells, folder)
    elif sys.argv[1] == "interp":
        values = interp.measure(header, cells, folder)
    elif sys.argv[1] == "blocks":
        values = blocks(header, cells, folder)
    elif sys.argv[1] == "lane":
        values = lane(header, cells, folder)
    elif sys.argv[1] == "offset":
        values = offset.measure(header, cells, folder)
    else:
        values = logic(folder)

    values["cpu_s"] = spice.cpu_seconds()
    report(values)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError, OSError) as error:
        print(f"simulation failed: {error}", flush=True)
        sys.exit(1)
