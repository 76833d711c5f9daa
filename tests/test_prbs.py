import numpy as np
import pytest

from measure.prbs import compare, prbs7, prbs_period_check, prbs_words, unpack_words


# generator

def test_prbs7_first_bits_from_all_ones():
    # bit n = bit n-6 xor bit n-7 with the seven bits before bit 0 all ones
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]
    assert prbs7(20).tolist() == expected


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], bits[shift:shift + 127])


def test_prbs7_seed_changes_phase_only():
    reference = prbs7(254)
    other = prbs7(127, seed=0x01)
    matches = [shift for shift in range(127) if np.array_equal(other, reference[shift:shift + 127])]
    assert len(matches) == 1


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5])
def test_prbs7_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


# word packing

def test_words_bit0_first():
    bits = np.zeros(32, dtype=np.uint8)
    bits[0] = 1
    bits[16 + 15] = 1
    assert prbs_words(bits).tolist() == [0x0001, 0x8000]


def test_words_round_trip():
    bits = prbs7(160)
    assert np.array_equal(unpack_words(prbs_words(bits)), bits)
    assert np.array_equal(unpack_words(prbs_words(bits, width=8), width=8), bits)


def test_unpack_with_order():
    # serial position p comes from word bit order[p]
    order = [15 - p for p in range(16)]
    assert unpack_words([0x0001], order=order).tolist() == [0] * 15 + [1]
    order = [2, 0, 1, 3]
    assert unpack_words([0b0100], width=4, order=order).tolist() == [1, 0, 0, 0]
    assert unpack_words([0b0001], width=4, order=order).tolist() == [0, 1, 0, 0]


@pytest.mark.parametrize("bits", [None, [], [0, 1, 2] + [0] * 13, [0.5] * 16, [np.nan] * 16,
                                  ["1"] * 16, [0, 1] * 7])
def test_words_bad_bits(bits):
    with pytest.raises(ValueError):
        prbs_words(bits)


@pytest.mark.parametrize("words, order", [
    (None, None), ([], None), ([1 << 16], None), ([-1], None), ([np.nan], None), ([1.5], None),
    ([1], list(range(15))), ([1], [0] * 16), ([1], list(range(1, 17)))])
def test_unpack_bad_input(words, order):
    with pytest.raises(ValueError):
        unpack_words(words, order=order)


# comparison

def received_stream(sent, latency, errors=()):
    stream = np.concatenate([np.ones(latency), sent]).astype(np.uint8)
    for position in errors:
        stream[position] ^= 1
    return stream


def test_compare_latency_and_two_errors():
    sent = prbs7(400)
    received = received_stream(sent, 23, errors=(60, 300))
    assert compare(sent, received, max_latency=60) == {"latency": 23, "errors": 2, "bits": 400}


def test_compare_counts_errors_outside_search_window():
    # the first error sits before max_latency, where the search does not look
    sent = prbs7(400)
    received = received_stream(sent, 10, errors=(12, 390))
    assert compare(sent, received, max_latency=40) == {"latency": 10, "errors": 2, "bits": 400}


def test_compare_ignores_received_bits_without_counterpart():
    # the receiver keeps sampling after the last sent bit
    sent = prbs7(200)
    tail = np.random.default_rng(7).integers(0, 2, 50)
    received = np.concatenate([received_stream(sent, 7), tail])
    assert compare(sent, received, max_latency=20) == {"latency": 7, "errors": 0, "bits": 200}


def test_compare_prefers_smallest_latency_over_prbs_period():
    sent = prbs7(400)
    received = received_stream(sent, 4, errors=(200,))
    assert compare(sent, received, max_latency=140)["latency"] == 4
    received = received_stream(sent, 4 + 127)[:400]
    assert compare(sent, received, max_latency=140)["latency"] == 4


@pytest.mark.parametrize("slip_at, latency, other", [(100, 9, 8), (250, 8, 9)])
def test_compare_bit_slip_takes_longer_part(slip_at, latency, other):
    sent = prbs7(400)
    received = np.concatenate([received_stream(sent, 8)[:slip_at], received_stream(sent, 9)[slip_at:]])
    result = compare(sent, received, max_latency=20)
    assert result["latency"] == latency
    errors = np.count_nonzero(received[latency:latency + 400] != sent)
    assert result["errors"] == errors
    assert 0 < errors < np.count_nonzero(received[other:other + 400] != sent)


def test_compare_dead_lane_shows_errors():
    sent = prbs7(300)
    result = compare(sent, np.zeros(300, dtype=np.uint8), max_latency=20)
    assert result["errors"] > 100


@pytest.mark.parametrize("sent, received", [
    (None, [0, 1]), ([0, 1], None), ([], [0, 1]), ([0, 1], []), ([0, 2, 1], [0, 1, 1]),
    ([0, 1, np.nan], [0, 1, 1]), ([0, 1, 1], [[0, 1, 1]])])
def test_compare_bad_input(sent, received):
    with pytest.raises(ValueError):
        compare(sent, received, max_latency=0)


def test_compare_too_few_bits():
    sent = prbs7(300)
    received = received_stream(sent, 5)
    with pytest.raises(ValueError):
        compare(sent, received, max_latency=20, min_bits=301)
    with pytest.raises(ValueError):
        compare(sent[:20], received, max_latency=20)
    assert compare(sent, received, max_latency=20, min_bits=300)["bits"] == 300


# recurrence check

def test_period_check_live_and_dead():
    bits = prbs7(300)
    assert prbs_period_check(bits).all()
    assert prbs_period_check(bits).size == 293
    assert not prbs_period_check(np.zeros(100)).any()
    assert not prbs_period_check(np.ones(100)).any()
    assert not prbs_period_check(1 - bits).any()


def test_period_check_marks_an_error():
    bits = prbs7(200)
    bits[100] ^= 1
    follows = prbs_period_check(bits)
    # bit 100 spoils its own check and those of bits 106 and 107
    assert np.flatnonzero(~follows).tolist() == [93, 99, 100]


@pytest.mark.parametrize("bits", [None, [], [0, 1, 1], [0, 1, 3] * 5, [np.inf] * 10])
def test_period_check_bad_input(bits):
    with pytest.raises(ValueError):
        prbs_period_check(bits)
