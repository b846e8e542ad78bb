# Channel impulse response

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from channel import make_channel  # noqa: E402

NETLIST = ROOT / "channel" / "channel.sp"
UI = 62.5e-12
STEP = UI / 64
DIFFERENTIAL_REFERENCE = 2 * make_channel.REFERENCE
SOURCE_CAPACITANCE = 150e-15
HEADER = "# step_s"

# Record length
# The skin branches leave a slow tail: 1.7 % of the DC transfer arrives after 4 ns and
# 0.07 % after 16 ns. The record is therefore 16 ns, and a record whose last quarter
# still holds more than SETTLED of the DC transfer is refused.
LENGTH = 16e-9
SETTLED = 5e-3
QUIET = 1e-3

# Above 200 GHz the transfer is below 4e-5 of its DC value. It is taken as zero there,
# which moves no sample of the response by more than 1e-4 of its peak and leaves 40 %
# of the frequencies to solve.
BAND = 200e9


def transfer(ladder, frequency, capacitance=SOURCE_CAPACITANCE):
    """Differential load voltage over the matched-load voltage of the far end.

    The far end is 50 ohm with `capacitance` to ground per side, and the load is an
    ideal 100 ohm. A lossless zero-length channel gives 1 at DC.
    """
    frequency = np.asarray(frequency, dtype=float)
    if capacitance < 0 or not math.isfinite(capacitance):
        raise ValueError(f"capacitance must be finite and non-negative, got {capacitance}")
    mixed = make_channel.mixed_mode(frequency, make_channel.solve(ladder, frequency))
    reflection, through = mixed.s[:, 0, 0], mixed.s[:, 1, 0]

    # Load the channel input with the transmitter pad
    # Per-side capacitance appears halved across the differential pair.
    input_impedance = DIFFERENTIAL_REFERENCE * (1 + reflection) / (1 - reflection)
    node = 1 / (1 / input_impedance + 1j * np.pi * frequency * capacitance)
    input_voltage = node / (DIFFERENTIAL_REFERENCE + node)

    # Scale to the matched-load voltage, which is half the source voltage
    return 2 * input_voltage * through / (1 + reflection)


def impulse_response(ladder=None, step=STEP, length=LENGTH, capacitance=SOURCE_CAPACITANCE):
    """Impulse response per sample, so that sum(h) is the DC transfer."""
    if ladder is None:
        ladder = make_channel.load(NETLIST)
    for name, value in (("step", step), ("length", length)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value}")
    count = int(round(length / step))
    if count < 64 or abs(count * step - length) > 1e-3 * step:
        raise ValueError(f"length {length:g} s is not a whole number of {step:g} s steps")

    # Transform on a record exactly as long as the response
    # The tail past the record wraps to its start, so sum(h) keeps the exact DC transfer
    # and the wrap shows up as a precursor, which is checked below.
    frequency = np.fft.rfftfreq(count, step)
    solved = frequency <= BAND
    spectrum = np.zeros(frequency.size, dtype=complex)
    spectrum[solved] = transfer(ladder, frequency[solved], capacitance)
    response = np.fft.irfft(spectrum, n=count)

    # Check the settling and the precursor
    total = response.sum()
    late = response[3 * count // 4:].sum()
    if abs(late) > SETTLED * abs(total):
        raise ValueError(f"response has not settled: {100 * late / total:.2f} % of the DC "
                         f"transfer arrives in the last quarter of {length * 1e9:g} ns")
    peak = int(np.argmax(np.abs(response)))
    early = np.abs(response[:max(1, peak // 4)]).max()
    if early > QUIET * abs(response[peak]):
        raise ValueError(f"precursor of {early / abs(response[peak]):.2e} of the peak "
                         "before the response arrives")
    return response


def write(path, response, step=STEP):
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < 2 or not np.all(np.isfinite(response)):
        raise ValueError("response must be a finite 1-D record of at least 2 samples")
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"step must be positive and finite, got {step}")
    lines = [f"{HEADER} {step:.17g}"] + [f"{value:.10e}" for value in response]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read(path):
    """Return (response, step) from a file written by write()."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(HEADER + " "):
        raise ValueError(f"{path} does not begin with '{HEADER} <seconds>'")
    try:
        step = float(lines[0][len(HEADER):])
        response = np.array([float(line) for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path} is garbled: {error}") from error
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"{path} gives a step of {step}")
    if response.size < 2 or not np.all(np.isfinite(response)):
        raise ValueError(f"{path} holds no finite response")
    return response, step


def main():
    parser = argparse.ArgumentParser(description="Write the channel impulse response.")
    parser.add_argument("output", type=Path)
    parser.add_argument("--length", type=float, default=LENGTH, help="record length in s")
    args = parser.parse_args()

    # Compute and write the response
    print(f"solving the channel at {int(round(args.length / STEP)) // 2 + 1} frequencies")
    response = impulse_response(length=args.length)
    write(args.output, response)
    print(f"wrote {args.output}: {response.size} samples of {STEP * 1e12:.6g} ps, "
          f"sum {response.sum():.6f}, peak at {np.argmax(response) * STEP * 1e12:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
