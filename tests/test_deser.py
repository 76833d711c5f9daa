import numpy as np
import pytest

from measure.clock import MeasureError
from measure.deser import best_mapping, launch_margins, sample_bits

rng = np.random.default_rng(3)
SENT = rng.integers(0, 2, 400)


def words_from(sent, start, order, count):
    index = start + 16 * np.arange(count)[:, None] + np.array(order)[None, :]
    return sent[index]


def test_mapping_found_with_its_start():
    order = list(rng.permutation(16))
    errors, start, found = best_mapping(SENT, words_from(SENT, 37, order, 12))
    assert (errors, start, found) == (0, 37, order)


def test_wrong_bits_are_counted():
    order = list(range(16))
    words = words_from(SENT, 5, order, 12)
    words[3, 7] ^= 1
    words[8, 0] ^= 1
    errors, start, found = best_mapping(SENT, words)
    assert errors == 2 and start == 5 and found == order


def test_stuck_output_gives_many_errors():
    words = words_from(SENT, 5, list(range(16)), 12)
    words[:, 4] = 0
    errors, _, _ = best_mapping(SENT, words)
    assert errors >= 3


def test_two_outputs_on_one_bit_is_an_error():
    order = list(range(16))
    words = words_from(SENT, 5, order, 12)
    words[:, 9] = words[:, 8]
    errors, _, _ = best_mapping(SENT, words)
    assert errors >= 3


def test_mapping_rejects_bad_shapes():
    with pytest.raises(MeasureError):
        best_mapping(SENT, np.zeros((12, 15), int))
    with pytest.raises(MeasureError):
        best_mapping(SENT[:20], np.zeros((12, 16), int))


def test_sampling_reads_levels():
    time = np.array([0, 1, 2, 3.0])
    value = np.array([0, 0.7, 0.7, 0])
    assert list(sample_bits(time, value, [0.2, 1.5, 2.9], 0.35)) == [0, 1, 0]
    with pytest.raises(MeasureError):
        sample_bits(time, value, [4.0], 0.35)


def test_launch_after_falling_edge():
    falls = np.array([0.0, 1000.0, 2000.0])
    rises = falls + 500.0
    launch, setup = launch_margins(falls, rises, [30.0, 1045.0])
    assert launch == pytest.approx(45.0)
    assert setup == pytest.approx(455.0)


def test_launch_on_the_rising_edge_shows_negative_setup():
    falls = np.array([0.0, 1000.0, 2000.0])
    rises = falls + 500.0
    launch, setup = launch_margins(falls, rises, [530.0])
    assert launch == pytest.approx(530.0)
    assert setup == pytest.approx(-30.0)


def test_launch_needs_transitions():
    with pytest.raises(MeasureError):
        launch_margins([0.0], [500.0], [])


def test_stream_fit_finds_start_and_order():
    from measure.deser import stream_fit

    count = 40
    index = 7 + 2 * np.arange(count)[:, None] + np.array([1, 0])[None, :]
    words = SENT[index].copy()
    wrong, found = stream_fit(SENT, words)
    assert not wrong.any() and np.array_equal(found, index)
    words[5, 1] ^= 1
    wrong, found = stream_fit(SENT, words)
    assert wrong.sum() == 1 and wrong[5, 1] and np.array_equal(found, index)


def test_stream_fit_rejects_wide_or_short_input():
    from measure.deser import stream_fit

    with pytest.raises(MeasureError):
        stream_fit(SENT, np.zeros((10, 5), dtype=int))
    with pytest.raises(MeasureError):
        stream_fit(SENT[:10], np.zeros((10, 2), dtype=int))


def test_launch_window_between_the_edges():
    from measure.deser import launch_window

    launches = np.array([-60, -40, -20, 0, 20, 40, 60, 80, 100])
    late = launches >= 80
    early = launches <= -40
    assert launch_window(launches, late, early) == (-20, 60)
    # swapped flags put the edges the wrong way round
    with pytest.raises(MeasureError):
        launch_window(launches, early, late)


def test_launch_window_in_shuffled_order_and_with_stray_fails():
    from measure.deser import launch_window

    launches = np.array([30, -50, 90, 10, -10, 70, 50])
    late = np.array([False, False, True, False, False, False, False])
    early = np.array([False, True, False, False, False, False, False])
    assert launch_window(launches, late, early) == (-10, 70)
    # a late failure inside the range moves the setup edge down to it
    late[0] = True
    assert launch_window(launches, late, early) == (-10, 10)


def test_launch_window_needs_both_edges():
    from measure.deser import launch_window

    launches = np.array([0, 20, 40])
    with pytest.raises(MeasureError):
        launch_window(launches, [False, False, False], [True, False, False])
    with pytest.raises(MeasureError):
        launch_window(launches, [False, False, True], [False, False, False])
    with pytest.raises(MeasureError):
        launch_window(launches, [False, False], [False, False])
