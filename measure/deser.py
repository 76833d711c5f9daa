"""Word checks for the deserialiser: bit sampling, bit mapping and launch timing."""

import numpy as np
from scipy.optimize import linear_sum_assignment

from measure.clock import MeasureError

WIDTH = 16


def sample_bits(time, value, instants, level):
    """Logic levels of VALUE at INSTANTS, read against LEVEL."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasureError("no sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the waveform")
    return (np.interp(instants, time, value) > level).astype(int)


def best_mapping(sent, words):
    """Fit the captured WORDS (one row a word, one column an rxd bit) to the serial stream SENT.

    Word j is taken to hold the serial bits from 16*j + start to
    16*j + start + 15 in some fixed order. Every start and every order is
    tried, and the fit with the fewest wrong bits wins. Returns
    (errors, start, order) where order[k] is the position in the word of
    the bit that rxd k carries.
    """
    sent = np.asarray(sent, dtype=int)
    words = np.asarray(words, dtype=int)
    if words.ndim != 2 or words.shape[1] != WIDTH or words.shape[0] < 2:
        raise MeasureError(f"need two or more words of {WIDTH} bits")
    count = words.shape[0]
    first = 0
    last = sent.size - WIDTH * (count - 1) - WIDTH
    best = None
    for start in range(-WIDTH * (count - 1) - WIDTH + 1, last + 1):
        index = start + WIDTH * np.arange(count)[:, None] + np.arange(WIDTH)[None, :]
        if index.min() < first or index.max() >= sent.size:
            continue
        expected = sent[index]
        cost = np.array([[np.count_nonzero(words[:, k] != expected[:, position])
                          for position in range(WIDTH)] for k in range(WIDTH)])
        rows, columns = linear_sum_assignment(cost)
        errors = int(cost[rows, columns].sum())
        if best is None or errors < best[0]:
            best = (errors, start, [int(c) for c in columns])
    if best is None:
        raise MeasureError("the stream sent is shorter than the words captured")
    return best


def launch_margins(falls, rises, transitions):
    """Latest launch after a falling clock edge and least setup before the next rising one.

    Every transition is measured from the last falling edge before it. A
    transition after the rising edge that follows that falling edge shows
    as a negative setup margin.
    """
    falls = np.sort(np.asarray(falls, dtype=float))
    rises = np.sort(np.asarray(rises, dtype=float))
    transitions = np.asarray(transitions, dtype=float)
    if transitions.size == 0:
        raise MeasureError("no data transitions")
    launches, setups = [], []
    for t in transitions:
        before = falls[falls < t]
        if before.size == 0:
            continue
        fall = before[-1]
        after = rises[rises > fall]
        if after.size == 0:
            continue
        launches.append(t - fall)
        setups.append(after[0] - t)
    if not launches:
        raise MeasureError("no transition lies between clock edges")
    return float(max(launches)), float(min(setups))
