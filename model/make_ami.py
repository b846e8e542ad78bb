#!/usr/bin/env python3
# IBIS-AMI parameter file of the receiver model

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches")]

import slicer  # noqa: E402

DEFAULT_LOG = ROOT / "build/signoff/swetra/spec/blocks/tt/command.log"
OUTPUT = ROOT / "model/swetra_rx.ami"
FIGURE = re.compile(r"^ami_([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
CODES = range(8)
SLICERS = [(bank, level) for bank in range(4) for level in ("lo", "mid", "hi")]
LEVEL_WORDS = {"lo": "lower", "mid": "centre", "hi": "upper"}
WEIGHTS = range(16)
DELAYS = [f"pi_delay_ps_w{weight}" for weight in WEIGHTS]
UI_PS = 62.5

# A blocks log from before the phase interpolator prints no delays. The file then takes a
# nominal ramp of one sixteenth of a UI a step from this insertion and says so. Only
# their differences move the sampling instant.
NOMINAL_PI_INSERTION_PS = 0.0
NOMINAL_PI_STEP_PS = UI_PS / len(WEIGHTS)

MODEL_DESCRIPTION = (
    "Swetra 16 GBd PAM4 receiver slice at one corner: 100 ohm termination with the pad load, "
    "CTLE at ctle_code with soft-limiter compression, and twelve slicers on four banks with "
    "trim, offset, kick and noise. AMI_Init returns the linear impulse response of the "
    "termination and CTLE (or of the cal leakage when cal is 1), without compression. "
    "AMI_GetWave takes the pad-level waveform and returns the slicer-input waveform in volts "
    "with the kick term, and gives clock times half a UI before each sampling instant. The "
    "slicers decide on the waveform times sample_gain, the dip that the evaluating bank leaves "
    "at its sampling instant. The sampling instant follows the phase interpolator's setting "
    "pi_setting, one UI a quadrant."
)


def figures():
    """Measured figures that the log must give, with their descriptions."""
    table = {
        "ui_ps": "Unit interval, ps.",
        "edge_ps": "Far-end edge time of the bench transmitter, ps. Used by the lane model.",
        "rterm_ohm": "Differential termination resistance, ohm.",
        "cpad_ff": "Differential pad and ESD capacitance across the termination, fF.",
    }
    for code in CODES:
        table[f"ctle_gain_{code}"] = f"CTLE DC gain at code {code}, fitted to the AC response."
        table[f"ctle_zero_ghz_{code}"] = f"CTLE zero at code {code}, GHz."
        table[f"ctle_pole1_ghz_{code}"] = f"CTLE first pole at code {code}, GHz."
        table[f"ctle_pole2_ghz_{code}"] = f"CTLE second pole at code {code}, GHz."
    table["ctle_vsat_mv"] = ("Saturation of the CTLE output's compression, "
                             "v / (1 + |v / ctle_vsat_mv|^(2 ctle_knee))^(1 / (2 ctle_knee)), mV.")
    table["ctle_knee"] = ("Knee of the CTLE output's compression, fitted to the DC transfer at "
                          "code 7 with ctle_vsat_mv: small is a long soft bend, large a hard clip.")
    table["cal_gain"] = "Gain from the terminated pad signal to the slicer input with cal asserted."
    for sign in (0, 1):
        for magnitude in slicer.MAGNITUDES:
            word = slicer.word(sign, magnitude)
            table[f"trim_mv_w{word}"] = (
                f"Slicer threshold at trim word {word} (sign {sign}, magnitude {magnitude}), mV. "
                "Other words add their bits' currents through a cubic current map fitted to "
                "the runs of ones, and the measured words' remainder is interpolated.")
    gains = {"low": "negative", "high": "positive"}
    for name, side in gains.items():
        table[f"trim_gain_{name}_mv"] = (
            f"Offset of the skewed slicer that gives the {side} gain point, mV.")
        table[f"trim_gain_{name}"] = (
            f"Trim reach of that slicer over the nominal slicer's. The gain is quadratic in "
            "the offset through both points and 1 at zero, and is held beyond the points.")
    table["kick_mv"] = ("Kick on the next bank when all three slicers of a bank decide 1, mV. "
                        "It scales as (ones - 1.5) / 1.5 and lasts one UI.")
    table["noise_mv"] = "Input-referred noise of each slicer decision, mV rms."
    table["sample_gain"] = ("Share of the waveform that a slicer sees at its sampling instant, "
                            "after the evaluating bank's own charge; data path only.")
    table["clk_insertion_ps"] = ("Delay from the ck pin through the phase interpolator at setting "
                                 "0 and clk_buf, ps.")
    table["aperture_ps"] = "Sampling instant of the slicer after its window opens, ps."
    table["ck_phase_ps"] = ("Rise of ck1 at the rx_afe pins after a symbol's mid-rise in the "
                            "transmitter time base, ps. Bank 0 opens on ck1. The default is the "
                            "forwarded clock's skew at which the logic trained the defaults of "
                            "ctle_code and pi_setting.")
    return table


def settings():
    """Parameters that default to zero: (type, range or None, description)."""
    table = {
        "ctle_code": ("Integer", (0, 7), "CTLE peaking code, 7 is the most peaking."),
        "cal": ("Integer", (0, 1), "1 asserts cal, which shorts the CTLE outputs."),
        "pi_setting": ("Integer", (0, 63),
                       "Phase interpolator setting, quadrant * 16 + weight. A quadrant moves the "
                       "sampling instant by one UI."),
    }
    for bank, level in SLICERS:
        table[f"trim_b{bank}{level}"] = (
            "Integer", (0, 255),
            f"Trim word of the {LEVEL_WORDS[level]} slicer of bank {bank}, "
            "bit 7 sign (1 raises the threshold), bits 6 to 0 magnitude.")
    for bank, level in SLICERS:
        table[f"offset_mv_b{bank}{level}"] = (
            "Float", None, f"Threshold offset of the {LEVEL_WORDS[level]} slicer of bank {bank}, mV.")
    table["seed"] = ("Integer", None, "Seed of the slicer noise.")
    return table


def interpolator_delays(values):
    """Interpolator delays by name from the log, or the nominal ramp when it prints none.

    Also tells whether they were measured.
    """
    if not any(name in values for name in DELAYS):
        return {name: NOMINAL_PI_INSERTION_PS + weight * NOMINAL_PI_STEP_PS
                for weight, name in zip(WEIGHTS, DELAYS)}, False
    missing = [name for name in DELAYS if name not in values]
    if missing:
        raise ValueError("log lacks interpolator figures: " + ", ".join(missing))
    delays = [values[name] for name in DELAYS]
    if not all(later > earlier for earlier, later in zip(delays, delays[1:])):
        raise ValueError("interpolator delays do not rise from weight 0 to 15")
    if not delays[-1] - delays[0] < values["ui_ps"]:
        raise ValueError("interpolator delays span a UI or more")
    return dict(zip(DELAYS, delays)), True


def read_log(path):
    """Figures printed as ami_<name> = <value>, keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist; run the blocks bench at tt first")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("ami_"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: cannot read '{line}'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {name} = {text} is not a number") from error
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} is printed twice")
        values[name] = value
    return values


def number(value, kind="Float"):
    if kind == "Integer":
        if value != int(value):
            raise ValueError(f"{value} is not an integer")
        return str(int(value))
    return f"{value:.10g}"


def leaf(name, usage, kind, description, extra):
    return (f"        ({name} (Usage {usage}) (Type {kind}) {extra}\n"
            f"            (Description \"{description}\"))")


def render(values, source):
    required = figures()
    defaulted = settings()

    # check the log against the parameter list
    unknown = sorted(set(values) - set(required) - set(defaulted) - set(DELAYS))
    if unknown:
        raise ValueError("log prints unknown model figures: " + ", ".join(unknown))
    missing = [name for name in required if name not in values]
    if missing:
        raise ValueError("log lacks model figures: " + ", ".join(missing))
    delays, measured = interpolator_delays(values)

    reserved = [
        leaf("AMI_Version", "Info", "String", "Version of the AMI interface.", '(Value "7.0")'),
        leaf("Init_Returns_Impulse", "Info", "Boolean",
             "AMI_Init returns the linear impulse response.", "(Value True)"),
        leaf("GetWave_Exists", "Info", "Boolean",
             "AMI_GetWave applies compression, kick and noise.", "(Value True)"),
        leaf("Max_Init_Aggressors", "Info", "Integer",
             "Aggressor columns are left untouched.", "(Value 0)"),
        leaf("Ignore_Bits", "Info", "Integer",
             "The first 32 symbols start from idle and are left out of the eye.", "(Value 32)"),
        leaf("Modulation", "Info", "String", "Gray-coded PAM4.", '(Value "PAM4")'),
    ]

    specific = []
    for name, (kind, limits, description) in defaulted.items():
        default = number(values.get(name, 0), kind)
        extra = f"(Default {default})"
        if limits:
            extra = f"(Range {default} {limits[0]} {limits[1]}) " + extra
        specific.append(leaf(name, "In", kind, description, extra))
    for name, description in required.items():
        specific.append(leaf(name, "In", "Float", description, f"(Default {number(values[name])})"))
    for weight, (name, delay) in zip(WEIGHTS, delays.items()):
        description = (f"Delay of the phase interpolator at quadrant 0 and weight {weight}, "
                       "ps. The sampling instant moves by its difference from weight 0.")
        if not measured:
            description += " Nominal, not measured."
        specific.append(leaf(name, "In", "Float", description, f"(Default {number(delay)})"))
    specific.append(leaf("decisions", "Out", "Integer",
                         "Slicer decisions taken so far by AMI_GetWave.", "(Format Value 0)"))

    note = "" if measured else (
        "| pi_delay_ps_w0 to pi_delay_ps_w15 are a nominal ramp of "
        f"{number(NOMINAL_PI_STEP_PS)} ps a step from {number(NOMINAL_PI_INSERTION_PS)} ps, "
        "not measured, because the log prints no interpolator figures\n")
    return (f"| Generated by model/make_ami.py from {source}; do not edit\n"
            + note +
            "(swetra_rx\n"
            f"    (Description \"{MODEL_DESCRIPTION}\")\n"
            "    (Reserved_Parameters\n" + "\n".join(reserved) + "\n    )\n"
            "    (Model_Specific\n" + "\n".join(specific) + "\n    )\n"
            ")\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the .ami file from a blocks bench log.")
    parser.add_argument("--log", type=Path, default=DEFAULT_LOG,
                        help="log of the blocks bench at tt")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)

    log = arguments.log.resolve()
    source = log.relative_to(ROOT) if log.is_relative_to(ROOT) else log
    print(f"make_ami: reading model figures from {source}", flush=True)
    text = render(read_log(log), source)
    arguments.output.write_text(text)
    print(f"make_ami: wrote {arguments.output}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"make_ami: {error}", file=sys.stderr)
        sys.exit(1)
