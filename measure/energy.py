"""Average supply power and energy per bit from simulated voltages and currents."""

import math

import numpy as np

from measure.signal import checked_arrays


def _as_arrays(t, v, i, what):
    t, v, i = checked_arrays(what, (("t", t), ("v", v), ("i", i)))
    if not t.size == v.size == i.size:
        raise ValueError(f"{what}: lengths differ (t {t.size}, v {v.size}, i {i.size})")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{what}: time goes backwards")
    if t[-1] <= t[0]:
        raise ValueError(f"{what}: time does not advance")
    return t, v, i


def _as_number(value, what):
    if value is None or isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{what}: expected a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: expected a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{what}: {number} is not finite")
    return number


# numpy 2 renamed trapz
_trapezoid = getattr(np, "trapezoid", None) or np.trapz


def _mean(t, power):
    return float(_trapezoid(power, t) / (t[-1] - t[0]))


def average_power(t, v, i):
    """Time average of v * i over the run, in W, by the trapezoidal rule."""
    t, v, i = _as_arrays(t, v, i, "average_power")
    return _mean(t, v * i)


def _window(t, power, t_start, t_stop):
    """T and POWER cut to [T_START, T_STOP], the ends interpolated."""
    inner = (t > t_start) & (t < t_stop)
    ends = np.interp([t_start, t_stop], t, power)
    return (np.concatenate([[t_start], t[inner], [t_stop]]),
            np.concatenate([[ends[0]], power[inner], [ends[1]]]))


def drawn_current(i, what="current"):
    """Positive part of I, the current that a CMOS buffer driving the pin takes from its supply.

    An ideal source returns the charge of every falling edge, so its own v * i
    averages to nearly zero. A buffer draws C V from its supply on each rising
    edge and dumps the charge to ground on the falling one.
    """
    (i,) = checked_arrays(what, (("i", i),))
    return np.clip(i, 0.0, None)


def energy_per_bit_pj(t, sources, bit_rate, t_start, t_stop):
    """Weighted sum of the SOURCES' average delivered power over [T_START, T_STOP], per bit.

    SOURCES holds (name, weight, v, i) with v * i the power delivered. Returns a dict of
    total_pj and, under each name, its weighted power in mW.
    """
    bit_rate = _as_number(bit_rate, "bit_rate")
    if bit_rate <= 0:
        raise ValueError(f"bit_rate: {bit_rate} must be positive")
    t_start = _as_number(t_start, "t_start")
    t_stop = _as_number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError(f"energy window: t_stop {t_stop} is not after t_start {t_start}")
    if sources is None or len(sources) == 0:
        raise ValueError("sources: none given")

    # average power of each source
    powers = {}
    weights = {}
    for entry in sources:
        if len(entry) != 4:
            raise ValueError(f"sources: expected (name, weight, v, i), got {len(entry)} items")
        name, weight, v, i = entry
        if not isinstance(name, str) or not name:
            raise ValueError(f"sources: name {name!r} is not a nonempty string")
        if name in powers or name == "total_pj":
            raise ValueError(f"sources: name {name} is taken")
        weight = _as_number(weight, f"{name}: weight")
        if weight < 0:
            raise ValueError(f"{name}: weight {weight} is negative")
        times, v, i = _as_arrays(t, v, i, name)
        if t_start < times[0] or t_stop > times[-1]:
            raise ValueError(
                f"{name}: window {t_start:.4g} to {t_stop:.4g} s is outside the run "
                f"({times[0]:.4g} to {times[-1]:.4g} s)")
        powers[name] = _mean(*_window(times, v * i, t_start, t_stop))
        weights[name] = weight

    # A supply that absorbs power on average is almost always a current taken
    # with the wrong sign, so refuse it instead of letting it cancel another source.
    scale = max(abs(power) for power in powers.values())
    tolerance = max(1e-6, 1e-3 * scale)
    for name, power in powers.items():
        if power < -tolerance:
            raise ValueError(
                f"{name}: delivers {power * 1e3:.4g} mW on average, negative, "
                f"so its current sign is probably wrong")

    total_w = sum(weights[name] * powers[name] for name in powers)
    result = {"total_pj": total_w / bit_rate * 1e12}
    result.update({name: weights[name] * powers[name] * 1e3 for name in powers})
    return result


def block_split(power, blocks, bit_rate):
    """Energy per bit in pJ of each of BLOCKS (name to its source names) from POWER.

    POWER is what energy_per_bit_pj returns. Every source must belong to
    exactly one block, so the blocks add up to total_pj.
    """
    bit_rate = _as_number(bit_rate, "bit_rate")
    if bit_rate <= 0:
        raise ValueError(f"bit_rate: {bit_rate} must be positive")
    if not blocks:
        raise ValueError("block_split: no blocks")
    sources = [name for name in power if name != "total_pj"]
    owner = {}
    for block, members in blocks.items():
        if not members:
            raise ValueError(f"block_split: block {block} has no sources")
        for name in members:
            if name not in power or name == "total_pj":
                raise ValueError(f"block_split: block {block} names {name}, which is not a source")
            if name in owner:
                raise ValueError(f"block_split: {name} is in both {owner[name]} and {block}")
            owner[name] = block
    left = [name for name in sources if name not in owner]
    if left:
        raise ValueError(f"block_split: {', '.join(left)} in no block")
    return {block: sum(_as_number(power[name], name) for name in members) * 1e-3 / bit_rate * 1e12
            for block, members in blocks.items()}


def period_energies(t, sources, t_start, period, count):
    """Energy in J of the weighted SOURCES over COUNT back-to-back windows of PERIOD from T_START.

    SOURCES holds (name, weight, v, i) as for energy_per_bit_pj.
    """
    t_start = _as_number(t_start, "t_start")
    period = _as_number(period, "period")
    if period <= 0:
        raise ValueError(f"period: {period} must be positive")
    if isinstance(count, (bool, np.bool_)) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count: expected a positive integer, got {count!r}")
    energies = []
    for index in range(count):
        start = t_start + index * period
        result = energy_per_bit_pj(t, sources, 1.0 / period, start, start + period)
        energies.append(result["total_pj"] * 1e-12)
    return energies


def energy_spread(energies):
    """Largest relative difference between any two ENERGIES, as a share of their mean."""
    values = np.asarray(energies, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("energy_spread: at least two energies are needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("energy_spread: values that are not finite")
    mean = float(np.mean(values))
    if mean <= 0:
        raise ValueError(f"energy_spread: mean energy {mean} is not positive")
    return float((np.max(values) - np.min(values)) / mean)
