"""Bit boundaries of an NRZ waveform from its zero crossings."""

import math

import numpy as np

from measure.eye import as_waveform


def bit_boundary(t, v, ui, near, start=None, min_crossings=8):
    """Time of the bit boundary closest to NEAR, from the circular mean of the crossings after START."""
    t, v = as_waveform(t, v, "bit_boundary")
    if not (math.isfinite(ui) and ui > 0):
        raise ValueError(f"bit_boundary: ui {ui!r} must be positive")
    if not math.isfinite(near):
        raise ValueError("bit_boundary: near is not finite")
    keep = t >= (t[0] if start is None else start)
    t, v = t[keep], v[keep]
    sign = np.sign(v)
    index = np.nonzero((sign[:-1] * sign[1:] < 0) | ((sign[:-1] != 0) & (sign[1:] == 0)))[0]
    if index.size < min_crossings:
        raise ValueError(f"bit_boundary: {index.size} zero crossings, fewer than {min_crossings}")
    crossings = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])

    angle = np.angle(np.mean(np.exp(2j * np.pi * crossings / ui)))
    phase = angle / (2 * np.pi) * ui
    return near + (phase - near + ui / 2) % ui - ui / 2
