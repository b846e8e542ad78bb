# PRBS7 and Gray PAM4 patterns

from collections import namedtuple

import numpy as np

from .measure import as_vector

PRBS7_PERIOD = 127

GRAY_LEVELS = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
LEVEL_BITS = {level: bits for bits, level in GRAY_LEVELS.items()}

Comparison = namedtuple("Comparison", "latency errors bits_compared symbols_compared")


def _count(name, value, minimum):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _bits(name, values):
    array = as_vector(name, values)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


def _levels(name, values):
    array = as_vector(name, values)
    if not np.all(np.isin(array, list(LEVEL_BITS))):
        raise ValueError(f"{name} holds values that are not PAM4 levels (-3, -1, +1, +3)")
    return array.astype(np.int64)


def prbs7(count, seed=0x7F):
    count = _count("count", count, 1)
    seed = _count("seed", seed, 1)
    if seed > 0x7F:
        raise ValueError(f"seed must fit in 7 bits, got {seed:#x}")

    # run one period of x^7 + x^6 + 1
    state = seed
    period = np.empty(PRBS7_PERIOD, dtype=np.uint8)
    for index in range(PRBS7_PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        period[index] = bit

    # repeat to length
    repeats = -(-count // PRBS7_PERIOD)
    return np.tile(period, repeats)[:count]


def gray_symbols(bits):
    bits = _bits("bits", bits)
    if bits.size % 2:
        raise ValueError(f"bits has an odd length ({bits.size}); symbols take bit pairs")

    # map pairs, msb first
    msb = bits[0::2].astype(np.int64)
    lsb = bits[1::2].astype(np.int64)
    table = np.array([-3, -1, 3, 1])
    return table[2 * msb + lsb]


def symbol_bits(levels):
    levels = _levels("levels", levels)
    msb = (levels > 0).astype(np.uint8)
    lsb = (np.abs(levels) == 1).astype(np.uint8)

    # interleave msb and lsb
    bits = np.empty(2 * levels.size, dtype=np.uint8)
    bits[0::2] = msb
    bits[1::2] = lsb
    return bits


def decode_thresholds(t0, t1, t2):
    lower = _bits("t0", t0)
    centre = _bits("t1", t1)
    upper = _bits("t2", t2)
    if not lower.size == centre.size == upper.size:
        raise ValueError(
            f"decision streams differ in length ({lower.size}, {centre.size}, {upper.size})"
        )

    # A thermometer bubble decodes exactly as the gates do, so it shows up as a bit error.
    return centre.copy(), lower ^ upper


def _best_latency(sent, received, max_latency, group):
    # A stream no longer than the window would let the search pick any latency.
    window = max_latency * group
    compared = min(sent.size, received.size - window)
    compared -= compared % group
    if compared < group or compared <= window:
        raise ValueError(
            f"received stream ({received.size} bits) is too short for a latency window "
            f"of {window} bits against {sent.size} sent bits"
        )

    # search the latency only
    reference = sent[:compared]
    errors = [
        int(np.count_nonzero(reference != received[shift * group : shift * group + compared]))
        for shift in range(max_latency + 1)
    ]
    latency = int(np.argmin(errors))
    return latency, errors[latency], compared


def compare(sent_bits, received_bits, max_latency):
    sent = _bits("sent_bits", sent_bits)
    received = _bits("received_bits", received_bits)
    max_latency = _count("max_latency", max_latency, 0)

    latency, errors, compared = _best_latency(sent, received, max_latency, 1)
    return Comparison(latency, errors, compared, None)


def compare_symbols(sent_levels, received_levels, max_latency):
    sent = symbol_bits(_levels("sent_levels", sent_levels))
    received = symbol_bits(_levels("received_levels", received_levels))
    max_latency = _count("max_latency", max_latency, 0)

    latency, errors, compared = _best_latency(sent, received, max_latency, 2)
    return Comparison(latency, errors, compared, compared // 2)
