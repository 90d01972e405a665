# Word comparison tests

import numpy
import pytest

from newel.bits import CompareError, compare, prbs7, sample_words, words_of
from tests.helpers import read_case


def test_prbs7_has_period_127_and_64_ones():
    print("bits: PRBS7 period and balance")
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[:period] != bits[period:period + 127] for period in range(1, 127) if period != 127)


def test_prbs7_seeds_differ():
    assert prbs7(32, seed=0x7F) != prbs7(32, seed=0x35)


def test_delayed_stream_matches_at_its_latency():
    print("bits: latency of a clean delayed stream")
    sent = prbs7(192)
    received = words_of([0] * 13 + sent)
    result = compare(received, sent)
    assert result == {"bit_errors": 0, "bits_compared": 184, "latency_bits": 13}


def test_errors_are_counted_once_each():
    print("bits: three flipped bits and one undecided bit")
    sent = prbs7(192)
    stream = [0] * 5 + list(sent)
    for position in (5 + 20, 5 + 77, 5 + 150):
        stream[position] ^= 1
    stream[5 + 100] = None
    result = compare(words_of(stream), sent)
    assert result["latency_bits"] == 5
    assert result["bit_errors"] == 4


def test_best_latency_is_chosen_in_either_order():
    print("bits: best latency whichever comes first")
    sent = prbs7(192)
    # Clean at 13 bits, so 5 bits is wrong whichever is tried first
    assert compare(words_of([1] * 13 + sent), sent)["latency_bits"] == 13
    assert compare(words_of([1] * 5 + sent + [0] * 8), sent)["latency_bits"] == 5


def test_inverted_stream_is_all_errors():
    sent = prbs7(192)
    received = words_of([1 - bit for bit in sent])
    result = compare(received, sent, most_latency_bits=0)
    assert result["bit_errors"] == result["bits_compared"] == 192


def test_missing_or_garbled_words_fail():
    sent = prbs7(192)
    with pytest.raises(CompareError):
        compare([], sent)
    with pytest.raises(CompareError):
        compare([[0, 1, 0]], sent)
    with pytest.raises(CompareError):
        compare(words_of(sent[:40]), sent)


def test_words_are_sampled_on_word_clock():
    print("bits: deserializer outputs sampled on word_clk")
    time, columns, header = read_case("deserializer_words.pwl")
    words = sample_words(time, columns[:, 0], [columns[:, 1 + bit] for bit in range(8)], 1.8, 0.0)
    assert words == [[1, 0, 1, 1, 0, 0, 1, 0], [0, 1, 1, 1, 1, 0, 0, 0],
                     [1, 1, 1, 1, 1, 1, 1, 1], [0, 0, 0, 0, 0, 0, 0, 1]]
    later = sample_words(time, columns[:, 0], [columns[:, 1 + bit] for bit in range(8)], 1.8, 3e-9)
    assert later == words[1:]


def test_undecided_level_is_not_a_bit():
    time, columns, _ = read_case("deserializer_words.pwl")
    outputs = [columns[:, 1 + bit].copy() for bit in range(8)]
    outputs[3][:] = 0.9
    words = sample_words(time, columns[:, 0], outputs, 1.8, 0.0)
    assert all(word[3] is None for word in words)


def test_garbled_traces_fail():
    time, columns, _ = read_case("deserializer_words.pwl")
    outputs = [columns[:, 1 + bit] for bit in range(8)]
    with pytest.raises(CompareError):
        sample_words(time[::-1], columns[:, 0], outputs, 1.8, 0.0)
    broken = columns[:, 0].copy()
    broken[4] = numpy.nan
    with pytest.raises(CompareError):
        sample_words(time, broken, outputs, 1.8, 0.0)
    with pytest.raises(CompareError):
        sample_words(time, columns[:, 0], outputs[:7], 1.8, 0.0)
    with pytest.raises(FileNotFoundError):
        read_case("no_such_case.pwl")
