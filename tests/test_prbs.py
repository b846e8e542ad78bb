# PRBS and Gray mapping tests

import numpy as np
import pytest

from swetra.prbs import (
    compare,
    compare_symbols,
    decode_thresholds,
    gray_symbols,
    prbs7,
    symbol_bits,
)

FIRST_BITS_ALL_ONES = "0000001000001100001010001111001000101100"


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    period = bits[:127]
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[127:254], period)
    assert np.array_equal(bits[254:], period)
    assert int(period.sum()) == 64
    assert int((period == 0).sum()) == 63

    # rule out a shorter period
    for shift in range(1, 127):
        assert not np.array_equal(np.roll(period, shift), period)
    print("prbs7: period 127, 64 ones, 63 zeros")


def test_prbs7_first_bits_all_ones_seed():
    expected = np.array([int(bit) for bit in FIRST_BITS_ALL_ONES], dtype=np.uint8)
    assert np.array_equal(prbs7(len(expected)), expected)
    assert np.array_equal(prbs7(len(expected), seed=0x7F), expected)

    # find the seed before the first bit
    assert np.array_equal(prbs7(127)[-7:], np.ones(7, dtype=np.uint8))
    assert not np.array_equal(prbs7(40, seed=0x01), expected)
    print("prbs7: first bits match for seed 0x7f")


def test_prbs7_decimated_by_two_is_shifted_prbs7():
    bits = prbs7(2 * 127)
    msb = bits[0::2]
    lsb = bits[1::2]
    period = bits[:127]

    # find the shift of the msb stream
    shifts = [shift for shift in range(127) if np.array_equal(msb, np.roll(period, -shift))]
    assert len(shifts) == 1

    # match lsb k to msb k + 64
    assert np.array_equal(lsb, np.roll(msb, -64))
    print(f"prbs7: msb stream is the sequence advanced by {shifts[0]} bits")


def test_prbs7_rejects_bad_arguments():
    for count, seed in [(0, 0x7F), (-5, 0x7F), (10, 0), (10, 0x80), (10.0, 0x7F), (None, 0x7F), (10, None)]:
        with pytest.raises(ValueError):
            prbs7(count, seed)
    print("prbs7: bad count and seed raise")


def test_gray_mapping_both_ways():
    bits = [0, 0, 0, 1, 1, 1, 1, 0]
    levels = gray_symbols(bits)
    assert levels.tolist() == [-3, -1, 1, 3]
    assert symbol_bits(levels).tolist() == bits

    # check the msb comes first
    assert gray_symbols([1, 0, 0, 1]).tolist() == [3, -1]
    assert gray_symbols([0, 1, 1, 0]).tolist() == [-1, 3]

    # round-trip a long pattern
    pattern = prbs7(254)
    assert np.array_equal(symbol_bits(gray_symbols(pattern)), pattern)
    print("gray: 00 -3, 01 -1, 11 +1, 10 +3 and inverse")


def test_gray_rejects_garbled_input():
    for bits in [[0, 1, 1], [], [0, 2], [0, np.nan], None, [[0, 1], [1, 0]], ["a", "b"]]:
        with pytest.raises(ValueError):
            gray_symbols(bits)
    for levels in [[-3, 0], [2], [], [np.nan], [3.5], None]:
        with pytest.raises(ValueError):
            symbol_bits(levels)
    print("gray: odd, empty, NaN and non-PAM4 input raise")


def test_decode_thresholds_thermometer():
    # decode -3, -1, +1 and +3
    t0 = [0, 1, 1, 1]
    t1 = [0, 0, 1, 1]
    t2 = [0, 0, 0, 1]
    msb, lsb = decode_thresholds(t0, t1, t2)
    assert msb.tolist() == [0, 0, 1, 1]
    assert lsb.tolist() == [0, 1, 1, 0]
    assert gray_symbols(np.column_stack([msb, lsb]).ravel()).tolist() == [-3, -1, 1, 3]

    with pytest.raises(ValueError):
        decode_thresholds([0, 1], [0], [0, 1])
    with pytest.raises(ValueError):
        decode_thresholds([0, 2], [0, 1], [0, 1])
    with pytest.raises(ValueError):
        decode_thresholds([], [], [])
    print("decode: thermometer codes give the Gray pairs")


def test_compare_finds_delay_and_counts_flips():
    sent = gray_symbols(prbs7(2 * 160))
    received = np.concatenate(([1, -1, 3], sent, np.full(10, 3)))
    bits = symbol_bits(received)
    bits[2 * 40] ^= 1
    bits[2 * 91 + 1] ^= 1
    corrupted = gray_symbols(bits)

    result = compare_symbols(sent, corrupted, max_latency=8)
    assert result.latency == 3
    assert result.errors == 2
    assert result.symbols_compared == 160
    assert result.bits_compared == 320

    # compare the same stream as bits
    result = compare(symbol_bits(sent), bits, max_latency=16)
    assert result.latency == 6
    assert result.errors == 2
    assert result.bits_compared == 320
    print("compare: latency 3 symbols, 2 errors found")


def test_compare_counts_wrong_streams():
    sent = prbs7(254)
    inverted = 1 - sent
    result = compare(sent, inverted, max_latency=0)
    assert result.errors == result.bits_compared == 254

    # search latency on an inverted stream
    result = compare(sent, np.concatenate((inverted, inverted[:20])), max_latency=20)
    assert result.errors > 0.3 * result.bits_compared

    # count a stuck-low receiver
    result = compare(sent, np.zeros(254, dtype=np.uint8), max_latency=0)
    assert result.errors == 128
    print("compare: inverted and stuck streams count as errors")


def test_compare_rejects_short_or_garbled_streams():
    sent = prbs7(64)
    with pytest.raises(ValueError):
        compare(sent, sent[:5], max_latency=8)
    with pytest.raises(ValueError):
        compare(sent, sent[:8], max_latency=8)
    with pytest.raises(ValueError):
        compare(sent, [], max_latency=0)
    with pytest.raises(ValueError):
        compare(sent, sent, max_latency=-1)
    with pytest.raises(ValueError):
        compare(sent, np.where(sent == 1, 2, 0), max_latency=0)
    with pytest.raises(ValueError):
        compare_symbols([-3, 1, 3], [-3, 1, 2], max_latency=0)
    with pytest.raises(ValueError):
        compare_symbols(gray_symbols(sent), gray_symbols(sent)[:4], max_latency=4)
    print("compare: short, empty and garbled streams raise")
