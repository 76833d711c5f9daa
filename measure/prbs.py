"""PRBS7 patterns, word packing and the bit-error count of a lane run."""

import numpy as np

PERIOD = 127


def as_bits(bits, what="bits"):
    """Return BITS as a 1-D uint8 array of 0 and 1, or raise ValueError."""
    if bits is None:
        raise ValueError(f"{what}: missing")
    array = np.asarray(bits)
    if array.ndim != 1:
        raise ValueError(f"{what}: expected a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{what}: empty")
    if array.dtype == bool:
        return array.astype(np.uint8)
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{what}: not numeric ({array.dtype})")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: values that are not finite")
    if not np.all((array == 0) | (array == 1)):
        bad = array[(array != 0) & (array != 1)][0]
        raise ValueError(f"{what}: value {bad} is not 0 or 1")
    return array.astype(np.uint8)


def _as_count(value, what, minimum=0):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{what}: expected an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{what}: {value} is below {minimum}")
    return int(value)


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as COUNT bits in a uint8 array, first bit first.

    Bit n is bit n-6 XOR bit n-7, and SEED holds bits -1 (its LSB) to -7 (its bit 6).
    """
    count = _as_count(count, "count")
    seed = _as_count(seed, "seed")
    if not 0 < seed < 128:
        raise ValueError(f"seed: {seed:#x} must be a nonzero 7-bit value")

    state = seed
    period = np.empty(PERIOD, dtype=np.uint8)
    for n in range(PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        period[n] = bit
    return np.resize(period, count)


def prbs_words(bits, width=16):
    """Pack BITS into words of WIDTH bits, bit 0 of each word first in time."""
    width = _as_count(width, "width", minimum=1)
    if width > 62:
        raise ValueError(f"width: {width} does not fit a 64-bit word")
    bits = as_bits(bits)
    if bits.size % width:
        raise ValueError(f"bits: {bits.size} bits is not a whole number of {width}-bit words")

    weights = np.left_shift(np.int64(1), np.arange(width, dtype=np.int64))
    return bits.reshape(-1, width).astype(np.int64) @ weights


def unpack_words(words, width=16, order=None):
    """Unpack WORDS into a bit stream, serial position p taken from word bit ORDER[p].

    ORDER defaults to bit p at position p, the inverse of prbs_words.
    """
    width = _as_count(width, "width", minimum=1)
    if width > 62:
        raise ValueError(f"width: {width} does not fit a 64-bit word")
    if words is None:
        raise ValueError("words: missing")
    words = np.asarray(words)
    if words.ndim != 1:
        raise ValueError(f"words: expected a 1-D array, got shape {words.shape}")
    if words.size == 0:
        raise ValueError("words: empty")
    if not np.issubdtype(words.dtype, np.number) or words.dtype == bool:
        raise ValueError(f"words: not integer ({words.dtype})")
    if not np.all(np.isfinite(words)):
        raise ValueError("words: values that are not finite")
    if not np.all(words == np.round(words)):
        raise ValueError("words: values that are not integers")
    if np.any(words < 0) or np.any(words >= 2 ** width):
        raise ValueError(f"words: values outside 0 to 2**{width} - 1")
    words = words.astype(np.int64)

    if order is None:
        order = np.arange(width)
    else:
        order = np.asarray(order)
        if order.shape != (width,) or not np.issubdtype(order.dtype, np.integer) \
                or sorted(order.tolist()) != list(range(width)):
            raise ValueError(f"order: must list each word bit 0 to {width - 1} exactly once")

    return ((words[:, None] >> order[None, :].astype(np.int64)) & 1).astype(np.uint8).ravel()


def compare(sent, received, max_latency, min_bits=1):
    """Align RECEIVED to SENT within 0 to MAX_LATENCY bits and count the errors.

    RECEIVED[k] is compared with SENT[k - latency]. Returns a dict of latency, errors and bits.
    """
    sent = as_bits(sent, "sent")
    received = as_bits(received, "received")
    max_latency = _as_count(max_latency, "max_latency")
    min_bits = _as_count(min_bits, "min_bits", minimum=1)

    # Every candidate is scored on the same received bits, those that have a
    # sent counterpart at any latency. PRBS7 repeats every 127 bits, so a
    # latency and that latency plus 127 tie exactly there, and argmin keeps
    # the smaller one.
    start, stop = max_latency, min(received.size, sent.size)
    if stop <= start:
        raise ValueError(
            f"compare: no received bit has a sent counterpart at every latency up to "
            f"{max_latency} ({sent.size} sent, {received.size} received)")
    window = received[start:stop]
    scores = np.array([
        np.count_nonzero(window != sent[start - latency:stop - latency])
        for latency in range(max_latency + 1)])
    latency = int(np.argmin(scores))

    # count over the whole overlap
    overlap = min(received.size - latency, sent.size)
    if overlap < min_bits:
        raise ValueError(f"compare: {overlap} bits can be compared, fewer than {min_bits}")
    errors = np.count_nonzero(received[latency:latency + overlap] != sent[:overlap])
    return {"latency": latency, "errors": int(errors), "bits": int(overlap)}


def prbs_period_check(bits):
    """True at each bit from the eighth on that follows the PRBS7 recurrence.

    Entry k is for bit k + 7. A run of seven zeros is the LFSR's lock-up state, so it
    never counts as valid, which keeps a lane stuck at 0 from passing.
    """
    bits = as_bits(bits)
    if bits.size < 8:
        raise ValueError(f"bits: {bits.size} bits, at least 8 are needed to check the recurrence")

    follows = bits[7:] == (bits[1:-6] ^ bits[:-7])
    window = np.lib.stride_tricks.sliding_window_view(bits[:-1], 7)
    return follows & window.any(axis=1)
