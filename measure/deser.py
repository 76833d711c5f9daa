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


def stream_fit(sent, words):
    """Align the captures of a small demultiplexer with the serial stream SENT.

    WORDS holds one row a capture and one column an output, at most four.
    Capture r is taken to hold the serial bits from width*r + start on in
    some fixed order of the outputs. Every start and every order is tried
    and the fit with the fewest wrong bits wins. Returns (wrong, index):
    index[r, c] is the position in SENT that words[r, c] carries and wrong
    marks the bits that differ from it.
    """
    from itertools import permutations

    sent = np.asarray(sent, dtype=int)
    words = np.asarray(words, dtype=int)
    if words.ndim != 2 or words.shape[0] < 2 or not 1 <= words.shape[1] <= 4:
        raise MeasureError("need two or more captures of one to four outputs")
    count, width = words.shape
    best = None
    for start in range(0, sent.size - width * count + 1):
        for order in permutations(range(width)):
            index = start + width * np.arange(count)[:, None] + np.array(order)[None, :]
            wrong = words != sent[index]
            if best is None or wrong.sum() < best[0].sum():
                best = (wrong, index)
    if best is None:
        raise MeasureError("the stream sent is shorter than the captures")
    return best


def launch_window(launches, late, early):
    """Range of launch times over which a demultiplexer stage took every bit.

    Each test bit was launched at LAUNCHES[k] and follows a bit launched at
    a safe time, whose value it never repeats. LATE[k] marks a test bit that
    was taken wrong (launched too late), EARLY[k] the safe bit before it
    taken wrong (the test bit came too early). Returns (earliest, latest),
    the launches of the outermost right test bits inside both edges. Both
    edges must be found, so a sweep that is too narrow fails.
    """
    launches = np.asarray(launches, dtype=float)
    late = np.asarray(late, dtype=bool)
    early = np.asarray(early, dtype=bool)
    if not launches.size == late.size == early.size or launches.size == 0:
        raise MeasureError("need one late and one early flag for every test launch")
    if not late.any():
        raise MeasureError("no test bit came too late, so the sweep does not reach the setup edge")
    if not early.any():
        raise MeasureError("no test bit came too early, so the sweep does not reach the hold edge")
    too_late = launches[late].min()
    too_early = launches[early].max()
    right = launches[(launches > too_early) & (launches < too_late)]
    if right.size == 0:
        raise MeasureError("no launch between the two edges was taken right")
    return float(right.min()), float(right.max())
