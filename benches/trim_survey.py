# Trim model survey
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from swetra import ami, spice  # noqa: E402
import offset  # noqa: E402
import slicer  # noqa: E402
import training  # noqa: E402

LANE_CHECK = ROOT / "build/model/lane_check"
LINEAR_MAGNITUDES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127)
REACHED_MAGNITUDE = 100
SKEWS_MV = (-54.0, -36.0, -18.0, 18.0, 36.0, 54.0)


def say(text):
    print(text, flush=True)


def sweep(header, cells, folder):
    """Threshold in mV of every word, from the trim deck climbing through every magnitude."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    text = slicer.TRIM_DECK.read_text()
    listed = "foreach magnitude " + " ".join(str(magnitude) for magnitude in slicer.MAGNITUDES)
    if listed not in text:
        raise spice.SimulationError(f"{slicer.TRIM_DECK.name} does not list slicer.MAGNITUDES")
    deck = Path(folder) / "trim_every_word.sp"
    deck.write_text(text.replace(listed, "foreach magnitude "
                                 + " ".join(str(magnitude) for magnitude in range(128))))
    values = spice.figures(spice.run_bench(deck, folder, [header, cells]))
    names = [f"threshold_{word}" for word in range(256)]
    return dict(zip(range(256), spice.need(values, *names)))


def model_transfer(measured, folder):
    """Every word's threshold from the model built on the measured words, gain left at 1."""
    if not LANE_CHECK.is_file():
        raise spice.SimulationError(f"{LANE_CHECK} is missing; build it with 'make model'")
    values = {name: value for name, value in training.ami_defaults().items()
              if not name.startswith("trim_mv_w")}
    values.update({f"trim_mv_w{word}": mv for word, mv in measured.items()})
    values.update(trim_gain_low=1.0, trim_gain_high=1.0)
    parameters = Path(folder) / "model.tree"
    parameters.write_text(ami.parameter_string(values) + "\n")
    channel = Path(folder) / "impulse.txt"
    channel.write_text("# step_s 1e-12\n1\n")
    words = list(range(256)) + [128] * 8
    controls = [(0, words[start:start + 12]) for start in range(0, len(words), 12)]
    try:
        rows = ami.lane_thresholds(LANE_CHECK, parameters, channel, controls, timeout=60)
    except RuntimeError as error:
        raise spice.SimulationError(f"lane_check: {error}") from error
    thresholds = [float(value) for row in rows for value in row]
    return dict(zip(words, thresholds))


def linear_transfer(measured):
    """The former model: interpolation on the signed axis between measured words."""
    points = sorted((slicer.signed_position(word), mv) for word, mv in measured.items())
    axis, values = zip(*points)
    return {word: float(np.interp(slicer.signed_position(word), axis, values))
            for word in range(256)}


def worst_error(transfer, every, limit):
    """Largest |transfer - every| in mV over magnitudes up to limit, and its word."""
    errors = {word: transfer[word] - every[word] for word in every if word % 128 <= limit}
    word = max(errors, key=lambda key: abs(errors[key]))
    return errors[word], word


def transfer_survey(header, cells, folder):
    every = sweep(header, cells, folder)
    figures = {}
    for label, magnitudes, build in (
            ("linear", LINEAR_MAGNITUDES, linear_transfer),
            ("model", slicer.MAGNITUDES, lambda measured: model_transfer(measured, folder))):
        measured = {slicer.word(sign, magnitude): every[slicer.word(sign, magnitude)]
                    for sign in (0, 1) for magnitude in magnitudes}
        transfer = build(measured)
        for limit in (REACHED_MAGNITUDE, 127):
            error, word = worst_error(transfer, every, limit)
            say(f"survey: {label}, magnitudes to {limit}: worst error {error:+.2f} mV at word "
                f"{word} (sign {word // 128}, magnitude {word % 128})")
            figures[f"{label}_error_to_{limit}_mv"] = abs(error)
            figures[f"{label}_error_to_{limit}_word"] = word
    return figures


def gain_survey(header, cells, folder):
    """Trim gain of skewed slicers each way, against the model's quadratic through the 55 mV skews."""
    folder = Path(folder)
    every = {word: slicer.threshold_mv(header, cells, folder / f"nominal{word}", word)
             for word in (offset.ZERO_WORD, slicer.word(0, 64), slicer.word(1, 64))}
    gain, _ = offset.trim_gain(header, cells, folder / "points", every)
    low, high = ((gain[f"trim_gain_{side}_mv"], gain[f"trim_gain_{side}"])
                 for side in ("low", "high"))
    matrix = np.array([[low[0], low[0] ** 2], [high[0], high[0] ** 2]])
    linear, quadratic = np.linalg.solve(matrix, [low[1] - 1, high[1] - 1])
    figures = {}
    for skew in SKEWS_MV:
        volts = 1e-3 * skew
        zero = offset.threshold_mv(header, cells, folder / f"skew{skew:+g}", offset.ZERO_WORD,
                                   volts, every[offset.ZERO_WORD] - skew, offset.RAW_SPAN_MV)
        moved = zero - every[offset.ZERO_WORD]
        modelled = 1 + linear * moved + quadratic * moved ** 2
        for word in (slicer.word(0, 64), slicer.word(1, 64)):
            reach = every[word] - every[offset.ZERO_WORD]
            trimmed = offset.threshold_mv(header, cells, folder / f"skew{skew:+g}_{word}", word,
                                          volts, zero + reach, 0.2 * abs(reach))
            measured = (trimmed - zero) / reach
            say(f"survey: delvtrand {skew:+g} mV, offset {moved:+.2f} mV, word {word}: gain "
                f"{measured:.4f}, model {modelled:.4f}, {(modelled - measured) * reach:+.2f} mV "
                "at that word")
            figures[f"gain_error_{'minus' if skew < 0 else 'plus'}{abs(skew):g}_w{word}_mv"] = (
                (modelled - measured) * reach)
    return figures


def run(header, cells, folder):
    figures = transfer_survey(header, cells, Path(folder) / "transfer")
    figures.update(gain_survey(header, cells, Path(folder) / "gain"))
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser(add_help=False)
    parser.parse_known_args()
    spice.development_main("trim_survey", run)
