"""Checks shared by the waveform measurements."""

import numpy as np


def checked_arrays(what, named_values):
    """Float arrays of (name, values) pairs, each 1-D, finite and at least 2 long, or ValueError."""
    arrays = []
    for name, values in named_values:
        if values is None:
            raise ValueError(f"{what}: {name} missing")
        array = np.asarray(values, dtype=float)
        if array.ndim != 1:
            raise ValueError(f"{what}: {name} is not 1-D (shape {array.shape})")
        if array.size < 2:
            raise ValueError(f"{what}: {name} has {array.size} points, at least 2 are needed")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{what}: {name} has values that are not finite")
        arrays.append(array)
    return arrays
