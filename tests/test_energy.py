import numpy as np
import pytest

from measure.energy import (average_power, drawn_current, energy_per_bit_pj, energy_spread,
                            period_energies)

PERIOD = 250e-12
EDGE = 5e-12


def square_current(amplitude, periods=8, extra=2000, seed=3):
    """Current pulses rising at 50 ps and falling at 150 ps of each 250 ps period, 5 ps edges.

    The average is amplitude * 100 / 250, and the grid is non-uniform.
    """
    corners = []
    for index in range(periods):
        start = index * PERIOD
        corners += [start + 50e-12, start + 50e-12 + EDGE, start + 150e-12, start + 150e-12 + EDGE]
    corners_t = np.array([0.0] + corners + [periods * PERIOD])
    corners_i = np.array([0.0] + [0.0, amplitude, amplitude, 0.0] * periods + [0.0])
    rng = np.random.default_rng(seed)
    t = np.union1d(corners_t, rng.uniform(0.0, periods * PERIOD, extra))
    return t, np.interp(t, corners_t, corners_i)


# average power

def test_average_of_square_wave():
    t, i = square_current(2e-3)
    v = np.full_like(t, 0.7)
    assert average_power(t, v, i) == pytest.approx(0.7 * 2e-3 * 0.4, rel=1e-12)


def test_average_of_ramp_product():
    # v and i both ramp from 0 to 1 over the run, so v * i averages to 1/3
    t = np.sort(np.random.default_rng(5).uniform(0, 1e-9, 5000))
    t = np.concatenate([[0.0], t, [1e-9]])
    ramp = t / 1e-9
    assert average_power(t, ramp, ramp) == pytest.approx(1 / 3, rel=1e-5)


@pytest.mark.parametrize("change", ["t_missing", "i_missing", "i_nan", "v_inf", "v_short",
                                    "t_backwards", "one_point", "not_numbers"])
def test_average_bad_input(change):
    t, i = square_current(1e-3)
    v = np.full_like(t, 0.7)
    if change == "t_missing":
        t = None
    elif change == "i_missing":
        i = None
    elif change == "i_nan":
        i[100] = np.nan
    elif change == "v_inf":
        v[7] = np.inf
    elif change == "v_short":
        v = v[:-3]
    elif change == "t_backwards":
        t = t[::-1]
    elif change == "one_point":
        t, v, i = t[:1], v[:1], i[:1]
    elif change == "not_numbers":
        v = ["0.7x"] * t.size
    with pytest.raises(ValueError):
        average_power(t, v, i)


# energy per bit

def supplies(data_ma=3.5, clock_ma=3.6 / 0.7):
    """Two supplies as ngspice reports them: the current into the source's + terminal is negative."""
    t, data_pulse = square_current(data_ma * 1e-3 / 0.4)
    _, clock_pulse = square_current(clock_ma * 1e-3 / 0.4, seed=3)
    vdd = np.full_like(t, 0.7)
    return t, vdd, -data_pulse, -clock_pulse


def test_energy_long_mode_example():
    # data at 2.45 mW and an eighth of a 3.6 mW clock lane, at 16 Gb/s
    t, vdd, i_vdd, i_vddc = supplies()
    sources = [("vdd", 1.0, vdd, -i_vdd), ("vddc", 0.125, vdd, -i_vddc)]
    result = energy_per_bit_pj(t, sources, 16e9, 0.0, 8 * PERIOD)
    assert result == pytest.approx({"total_pj": 0.18125, "vdd": 2.45, "vddc": 0.45}, rel=1e-9)


def test_energy_window_off_grid():
    # whole periods from an arbitrary start, then a window from mid-edge into the pulse
    t, vdd, i_vdd, _ = supplies()
    sources = [("vdd", 1.0, vdd, -i_vdd)]
    start = 313.7e-12
    result = energy_per_bit_pj(t, sources, 16e9, start, start + 4 * PERIOD)
    assert result["vdd"] == pytest.approx(2.45, rel=1e-9)
    assert result["total_pj"] == pytest.approx(2.45e-3 / 16e9 * 1e12, rel=1e-9)

    result = energy_per_bit_pj(t, sources, 16e9, 52.5e-12, 102.5e-12)
    peak_mw = 0.7 * 3.5 / 0.4
    assert result["vdd"] == pytest.approx(peak_mw * 49.375 / 50, rel=1e-9)


def test_energy_weight_and_rate_scale():
    t, vdd, i_vdd, i_vddc = supplies()
    base = energy_per_bit_pj(t, [("vddc", 0.125, vdd, -i_vddc)], 16e9, 0.0, 8 * PERIOD)
    double = energy_per_bit_pj(t, [("vddc", 0.25, vdd, -i_vddc)], 16e9, 0.0, 8 * PERIOD)
    slow = energy_per_bit_pj(t, [("vddc", 0.125, vdd, -i_vddc)], 8e9, 0.0, 8 * PERIOD)
    assert base["total_pj"] == pytest.approx(0.45e-3 / 16e9 * 1e12, rel=1e-9)
    assert double["total_pj"] == pytest.approx(2 * base["total_pj"], rel=1e-12)
    assert slow["total_pj"] == pytest.approx(2 * base["total_pj"], rel=1e-12)
    assert slow["vddc"] == pytest.approx(0.45, rel=1e-9)


@pytest.mark.parametrize("swapped", [0, 1])
def test_swapped_sign_raises(swapped):
    # the ngspice current passed as it is, in either position
    t, vdd, i_vdd, i_vddc = supplies()
    sources = [("vdd", 1.0, vdd, -i_vdd), ("vddc", 0.125, vdd, -i_vddc)]
    name, weight, v, i = sources[swapped]
    sources[swapped] = (name, weight, v, -i)
    with pytest.raises(ValueError, match=name):
        energy_per_bit_pj(t, sources, 16e9, 0.0, 8 * PERIOD)


def test_small_negative_within_tolerance():
    # a quiet bias source that returns a few nanowatts is accepted
    t, vdd, i_vdd, _ = supplies()
    leak = np.full_like(t, -1e-8)
    sources = [("vdd", 1.0, vdd, -i_vdd), ("vcm", 1.0, vdd * 0.5, leak)]
    result = energy_per_bit_pj(t, sources, 16e9, 0.0, 8 * PERIOD)
    assert result["vcm"] == pytest.approx(-0.35e-5, rel=1e-9)


@pytest.mark.parametrize("change", [
    "no_sources", "sources_missing", "nan", "truncated", "window_outside", "window_reversed",
    "rate_zero", "weight_negative", "weight_nan", "duplicate", "reserved_name", "short_tuple",
    "name_missing"])
def test_energy_bad_input(change):
    t, vdd, i_vdd, i_vddc = supplies()
    sources = [("vdd", 1.0, vdd, -i_vdd), ("vddc", 0.125, vdd, -i_vddc)]
    rate, start, stop = 16e9, 0.0, 8 * PERIOD
    if change == "no_sources":
        sources = []
    elif change == "sources_missing":
        sources = None
    elif change == "nan":
        current = -i_vdd
        current[50] = np.nan
        sources[0] = ("vdd", 1.0, vdd, current)
    elif change == "truncated":
        sources[1] = ("vddc", 0.125, vdd[:-10], -i_vddc[:-10])
    elif change == "window_outside":
        stop = 9 * PERIOD
    elif change == "window_reversed":
        start, stop = stop, start
    elif change == "rate_zero":
        rate = 0.0
    elif change == "weight_negative":
        sources[1] = ("vddc", -0.125, vdd, -i_vddc)
    elif change == "weight_nan":
        sources[1] = ("vddc", np.nan, vdd, -i_vddc)
    elif change == "duplicate":
        sources[1] = ("vdd", 0.125, vdd, -i_vddc)
    elif change == "reserved_name":
        sources[1] = ("total_pj", 0.125, vdd, -i_vddc)
    elif change == "short_tuple":
        sources[1] = ("vddc", vdd, -i_vddc)
    elif change == "name_missing":
        sources[1] = (None, 0.125, vdd, -i_vddc)
    with pytest.raises(ValueError):
        energy_per_bit_pj(t, sources, rate, start, stop)


# inputs driven by the bench

def charged_capacitor(vdd=0.7, resistance=100.0, capacitance=50e-15, frequency=1e9, periods=6):
    """A square wave with 5 ps edges charging C through R, integrated on a fine grid.

    Returns t, the source voltage, the pin voltage and the current into the pin.
    """
    step = 0.05e-12
    t = np.arange(int(round(periods / frequency / step)) + 1) * step
    phase = (t * frequency) % 1.0
    edge = 5e-12 * frequency
    source = vdd * np.clip(np.minimum(phase / edge, (0.5 + edge - phase) / edge), 0.0, 1.0)
    pin = np.zeros_like(t)
    for n in range(1, t.size):
        pin[n] = pin[n - 1] + step * (source[n - 1] - pin[n - 1]) / (resistance * capacitance)
    return t, source, pin, (source - pin) / resistance


def test_drawn_current_gives_c_v_squared_f():
    vdd, capacitance, frequency = 0.7, 50e-15, 1e9
    t, _, pin, current = charged_capacitor(vdd, capacitance=capacitance, frequency=frequency)
    window = (1 / frequency, 5 / frequency)
    supply = np.full_like(t, vdd)
    result = energy_per_bit_pj(t, [("ck", 1.0, supply, drawn_current(current))], frequency, *window)
    assert result["total_pj"] == pytest.approx(capacitance * vdd ** 2 * 1e12, rel=0.01)

    # the pin's own power returns the charge, and the pin voltage halves the drawn energy
    returned = energy_per_bit_pj(t, [("ck", 1.0, pin, current)], frequency, *window)
    assert abs(returned["total_pj"]) < 0.01 * result["total_pj"]
    half = energy_per_bit_pj(t, [("ck", 1.0, pin, drawn_current(current))], frequency, *window)
    assert half["total_pj"] == pytest.approx(0.5 * result["total_pj"], rel=0.02)


@pytest.mark.parametrize("current", [None, [1.0], [0.0, np.nan, 1.0], [[0.0, 1.0]]])
def test_drawn_current_bad_input(current):
    with pytest.raises(ValueError):
        drawn_current(current)


# settling

def test_period_energies_equal_and_unequal():
    t, vdd, i_vdd, _ = supplies()
    sources = [("vdd", 1.0, vdd, -i_vdd)]
    energies = period_energies(t, sources, 0.0, 4 * PERIOD, 2)
    assert energies == pytest.approx([2.45e-3 * 4 * PERIOD] * 2, rel=1e-9)
    assert energy_spread(energies) == pytest.approx(0.0, abs=1e-9)

    # the second window draws 5 % more
    scale = np.where(t > 4 * PERIOD, 1.05, 1.0)
    energies = period_energies(t, [("vdd", 1.0, vdd, -i_vdd * scale)], 0.0, 4 * PERIOD, 2)
    assert energy_spread(energies) == pytest.approx(0.05 / 1.025, rel=1e-3)
    assert energy_spread(energies[::-1]) == pytest.approx(0.05 / 1.025, rel=1e-3)


@pytest.mark.parametrize("energies", [None, [1.0], [1.0, np.nan], [0.0, 0.0], [[1.0, 1.0]]])
def test_energy_spread_bad_input(energies):
    with pytest.raises(ValueError):
        energy_spread(energies)


@pytest.mark.parametrize("start, period, count", [(0.0, 0.0, 2), (0.0, PERIOD, 0), (0.0, PERIOD, 2.0),
                                                  (0.0, 5 * PERIOD, 2), (-PERIOD, PERIOD, 2)])
def test_period_energies_bad_input(start, period, count):
    t, vdd, i_vdd, _ = supplies()
    with pytest.raises(ValueError):
        period_energies(t, [("vdd", 1.0, vdd, -i_vdd)], start, period, count)
