# PRBS7 words and their comparison

import numpy

WORD_BITS = 8


class CompareError(ValueError):
    pass


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, first bit first."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed is 1 to 127")
    state, bits = seed, []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | feedback) & 0x7F
    return bits


def words_of(bits):
    """Whole words of WORD_BITS, first bit first."""
    return [list(bits[start:start + WORD_BITS]) for start in range(0, len(bits) - WORD_BITS + 1, WORD_BITS)]


def sample_words(time, word_clock, outputs, vdd, start_s):
    """Words on the deserializer outputs at each word_clk rising edge after start_s.

    outputs holds one array per bit, q0 (earliest bit) first. A level between 10% and 90%
    of vdd is an undecided bit and is returned as None, which compares as an error.
    """
    time = numpy.asarray(time, dtype=float)
    clock = numpy.asarray(word_clock, dtype=float)
    if time.ndim != 1 or len(time) < 2 or numpy.any(numpy.diff(time) <= 0):
        raise CompareError("time must rise through at least two points")
    if clock.shape != time.shape or any(numpy.asarray(out).shape != time.shape for out in outputs):
        raise CompareError("every trace must have one value for each time point")
    if not numpy.all(numpy.isfinite(clock)) or not all(numpy.all(numpy.isfinite(out)) for out in outputs):
        raise CompareError("a trace holds a value that is not a number")
    if len(outputs) != WORD_BITS:
        raise CompareError(f"{len(outputs)} outputs for a {WORD_BITS}-bit word")

    # Find rising crossings of half the supply
    half = vdd / 2
    below, above = clock[:-1] < half, clock[1:] >= half
    edges = numpy.nonzero(below & above)[0]
    edge_times = time[edges] + (half - clock[edges]) * (time[edges + 1] - time[edges]) / (clock[edges + 1] - clock[edges])
    edge_times = edge_times[edge_times >= start_s]

    words = []
    for edge in edge_times:
        word = []
        for out in outputs:
            level = numpy.interp(edge, time, out)
            if level >= 0.9 * vdd:
                word.append(1)
            elif level <= 0.1 * vdd:
                word.append(0)
            else:
                word.append(None)
        words.append(word)
    return words


def compare(received_words, sent_bits, most_latency_bits=64):
    """Bit errors in whole sent words, at the latency that matches best.

    The received stream is the received words joined in order. Received bit i is taken as
    sent bit i - latency. A sent word is compared only when all of its bits were received.
    Framing belongs to the logic, so every latency up to most_latency_bits is tried, and the
    one with the lowest error fraction over at least eight whole words is kept.
    """
    if not received_words:
        raise CompareError("no received words")
    if any(len(word) != WORD_BITS for word in received_words):
        raise CompareError("a received word is not 8 bits")
    received = [bit for word in received_words for bit in word]
    sent = list(sent_bits)
    if len(sent) < 8 * WORD_BITS:
        raise CompareError("fewer than eight sent words")

    best = None
    for latency in range(most_latency_bits + 1):
        errors = compared = 0
        for word_start in range(0, len(sent) - WORD_BITS + 1, WORD_BITS):
            first, last = word_start + latency, word_start + latency + WORD_BITS
            if last > len(received):
                break
            for offset in range(WORD_BITS):
                errors += received[first + offset] != sent[word_start + offset]
            compared += WORD_BITS
        if compared < 8 * WORD_BITS:
            continue
        key = (errors / compared, -compared)
        if best is None or key < best[0]:
            best = (key, latency, errors, compared)
    if best is None:
        raise CompareError("the received stream is too short to hold eight whole sent words")
    _, latency, errors, compared = best
    return {"bit_errors": errors, "bits_compared": compared, "latency_bits": latency}
