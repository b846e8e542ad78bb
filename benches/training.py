# Receiver model and logic runs
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from channel import impulse, pulse  # noqa: E402
from swetra import ami, fit, pda, spice  # noqa: E402

UI_PS = 62.5
PERIOD_PS = 4 * UI_PS
EDGE_PS = 10.0
LEVEL_V = 0.075
CODES = range(8)
LEVELS = ("lo", "mid", "hi")
SLICERS = [f"b{bank}{level}" for bank in range(4) for level in LEVELS]
LOGIC_BENCH = ROOT / "build/logic/logic_bench"
RESET_TEST = ROOT / "build/logic/reset_test.vvp"
AMI_FILE = ROOT / "model/swetra_rx.ami"

# Slicer threshold offsets of the training runs, 11 mV sigma from one named seed
MISMATCH_SEED = 20261
OFFSET_SIGMA_MV = 11.0

# Model noise seed, fixed so that every run decides alike
NOISE_SEED = 7

# Skew of the forwarded clock against the data, drawn within one period. Neither the logic
# nor the model's training is told it.
SKEW_SEED = 20263

# Skews of the spread training in blocks, one drawn in each eighth of the period
SPREAD_SEED = 20267
SPREAD_SKEWS = 8

# Interpolator: 16 weights a quadrant, 64 settings a period
WEIGHTS = range(16)
SETTINGS = range(64)
PI_DELAYS = [f"pi_delay_ps_w{weight}" for weight in WEIGHTS]

# Gain points of the trim with offset, as the model names them
TRIM_GAIN = ("trim_gain_low_mv", "trim_gain_low", "trim_gain_high_mv", "trim_gain_high")


def say(text):
    print(text, flush=True)


def seeded_offsets(seed=MISMATCH_SEED, sigma_mv=OFFSET_SIGMA_MV):
    """Twelve slicer offsets in mV, by parameter name, in bank and level order."""
    draws = np.random.default_rng(seed).normal(0.0, sigma_mv, len(SLICERS))
    return {f"offset_mv_{name}": float(value) for name, value in zip(SLICERS, draws)}


def seeded_skew_ps(seed=SKEW_SEED):
    """Rise of ck1 at the pins against the data, uniform over one period, ps."""
    return float(np.random.default_rng(seed).uniform(0.0, PERIOD_PS))


def spread_skews_ps(seed=SPREAD_SEED, count=SPREAD_SKEWS):
    """Skews of ck1 against the data, one uniform in each of count equal parts of a period, ps."""
    if count < 1:
        raise ValueError(f"need at least one skew, got {count}")
    part = PERIOD_PS / count
    draws = np.random.default_rng(seed).uniform(0.0, part, count)
    return [float(index * part + draw) for index, draw in enumerate(draws)]


def model_values(figures, transfer, frontend_folder):
    """Model parameters of one corner from its block figures and front-end run."""
    values, fits = fit.parameters(frontend_folder, figures["cal_residual_mv"])
    values.update({
        "ui_ps": UI_PS,
        "edge_ps": EDGE_PS,
        "kick_mv": figures["kick_signed_mv"],
        "noise_mv": figures["noise_estimate_mv"],
        "clk_insertion_ps": figures["clk_insertion1_ps"],
        "aperture_ps": figures["aperture_ps"],
        "sample_gain": figures["sample_gain"],
    })
    for word, threshold in transfer.items():
        values[f"trim_mv_w{word}"] = float(threshold)
    values.update(zip(TRIM_GAIN, spice.need(figures, *TRIM_GAIN)))
    values.update(zip(PI_DELAYS, spice.need(figures, *PI_DELAYS)))
    checks = {
        "model_ctle_fit_error_db": max(fits[f"code{code}"].error_db for code in CODES),
        "model_pad_fit_error_pct": 100 * fits["pad"].error,
        "model_compression_fit_error_mv": fits["compression"].error_mv,
    }
    return values, checks


def channel_response(folder):
    """Channel impulse response, written to the run folder for the logic bench."""
    say("channel impulse response from the channel subcircuit")
    response = impulse.impulse_response()
    path = impulse.write(Path(folder) / "channel.imp", response)
    return response, impulse.STEP, path


def symbol_shape(step):
    """One far-end symbol of level +1: a UI between the 50 % points with linear edges."""
    count = int(math.ceil((UI_PS + EDGE_PS) * 1e-12 / step)) + 2
    time = step * np.arange(count)
    return pulse.trapezoid(time, 0.0, UI_PS * 1e-12, EDGE_PS * 1e-12, LEVEL_V)


def slicer_pulse(model, response, step, values, code):
    """Pulse at the slicer input, in volts, for a level +1 symbol whose rise is half done at 0.

    The returned time axis starts half an edge before that instant.
    """
    # AMI_Init checks every parameter, though the impulse does not depend on the phase
    settings = {"ck_phase_ps": 0.0, **values, "ctle_code": code, "cal": 0}
    slicer_impulse = ami.init(model, response, step, settings)
    return np.convolve(slicer_impulse, symbol_shape(step))[:slicer_impulse.size]


def limiter(values):
    """Compression of the model parameters, in volts, as the eye analyses take it."""
    return {"vsat": 1e-3 * values["ctle_vsat_mv"], "knee": values["ctle_knee"]}


def peak_distortion(model, response, step, values, code):
    """Peak-distortion eye of the model at one CTLE code."""
    shape = slicer_pulse(model, response, step, values, code)
    eye = pda.analyse(shape, step, UI_PS * 1e-12, **limiter(values),
                      kick=1e-3 * abs(values["kick_mv"]))
    say(f"  code {code}: peak-distortion worst eye {1e3 * eye.worst_height:.1f} mV, "
        f"width {1e12 * eye.worst_width:.1f} ps")
    return eye


def interpolator_shift_ps(values):
    """Move of the sampling instant at values["pi_setting"] from setting 0, ps."""
    setting = values["pi_setting"]
    if setting not in SETTINGS:
        raise ValueError(f"pi_setting must be an integer from 0 to 63, got {setting!r}")
    quadrant, weight = divmod(int(setting), len(WEIGHTS))
    delays = spice.need(values, *PI_DELAYS)
    return quadrant * values["ui_ps"] + delays[weight] - delays[0]


def ck_phase_ps(instant_ps, values):
    """Rise of ck1 at the pins that puts bank 0's sampling instant at instant_ps.

    instant_ps counts from the mid-rise of a symbol at the far end, as the model's
    pulse does.
    """
    return (instant_ps - values["clk_insertion_ps"] - values["aperture_ps"]
            - interpolator_shift_ps(values))


def sample_instant_ps(values):
    """Bank 0's sampling instant after a symbol's mid-rise, from the rise of ck1 at the pins."""
    return (values["ck_phase_ps"] + values["clk_insertion_ps"] + values["aperture_ps"]
            + interpolator_shift_ps(values))


def write_parameters(path, values):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ami.parameter_string(values) + "\n")
    return path


def run_logic_bench(arguments, folder, name):
    """Run the Verilator bench and return its figures; a missing binary or a crash fails."""
    if not LOGIC_BENCH.is_file():
        raise spice.SimulationError(f"{LOGIC_BENCH} is missing; build it with 'make logic'")
    log_path = Path(folder) / f"{name}.log"
    result = subprocess.run([str(LOGIC_BENCH), *arguments], capture_output=True, text=True,
                            cwd=folder)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"logic bench {name} exited {result.returncode}, see {log_path}")
    return result.stdout, spice.figures(result.stdout)


def train(values, channel_path, folder, trace=None):
    """Cold training with its eye search, then wake, of the logic around the model.

    Returns the bench's figures: the twelve words, the chosen CTLE code and setting, and
    the passing run of every code.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = write_parameters(folder / "train.params", values)
    arguments = ["--mode", "train", "--params", str(params), "--channel", str(channel_path)]
    if trace:
        arguments += ["--trace", str(trace)]
    _, figures = run_logic_bench(arguments, folder, "train")
    spice.need(figures, "train_word_clocks", "wake_word_clocks", "train_done",
               *[f"trim_{name}" for name in SLICERS], "train_ctle_code", "train_phase",
               *[f"eye_run_code{code}" for code in CODES], "eye_timeout")
    return figures


def train_at_skew(values, offsets, channel_path, folder, trace=None, skew=None):
    """Cold training with the eye search, forwarded clock at a skew, the seeded one by default.

    values holds the model's parameters of the corner and offsets the slicers' offsets
    by parameter name. The CTLE code and the setting are left to the logic. Returns the
    skew in ps and the bench's figures.
    """
    if skew is None:
        skew = seeded_skew_ps()
    searched = {name: value for name, value in values.items()
                if name not in ("ctle_code", "pi_setting")}
    searched.update(offsets)
    searched["ck_phase_ps"] = skew
    return skew, train(searched, channel_path, folder, trace=trace)


def trained_point(values, trained, skew):
    """Model parameters at the CTLE code and setting that a finished training chose.

    A training that timed out or never reported done has no trained point, and fails.
    """
    if trained["train_done"] != 1 or trained["eye_timeout"] != 0:
        raise spice.SimulationError("training on the model did not finish, so there is no "
                                    "trained code and setting")
    code, setting = int(trained["train_ctle_code"]), int(trained["train_phase"])
    if code not in CODES or setting not in SETTINGS:
        raise spice.SimulationError(f"training chose code {code} and setting {setting}, "
                                    "outside their ranges")
    return {**values, "ctle_code": code, "pi_setting": setting, "ck_phase_ps": skew}


def ami_defaults(path=AMI_FILE):
    """Default of every input parameter of the .ami file, by name."""
    return ami.defaults(path)


def reset_test(folder):
    """Icarus reset test of rx_logic: outputs unknown after reset."""
    if not RESET_TEST.is_file():
        raise spice.SimulationError(f"{RESET_TEST} is missing; build it with 'make logic'")
    log_path = Path(folder) / "reset_test.log"
    result = subprocess.run(["vvp", "-n", str(RESET_TEST)], capture_output=True, text=True,
                            cwd=folder)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"reset test exited {result.returncode}, see {log_path}")
    (unknown,) = spice.need(spice.figures(result.stdout), "reset_unknown_outputs")
    return unknown
