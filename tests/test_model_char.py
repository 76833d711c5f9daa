import numpy as np
import pytest

from measure import model_char as mc


def test_conductance_fit_recovers_line():
    units = np.array([55, 75, 95])
    ohms = 1e3 / (0.5 + 0.25 * units)
    g0, gunit = mc.conductance_fit(units, ohms)
    assert g0 == pytest.approx(0.5, abs=1e-9)
    assert gunit == pytest.approx(0.25, rel=1e-9)


def test_conductance_fit_rejects_bad_input():
    with pytest.raises(mc.MeasureError):
        mc.conductance_fit([55], [50.0])
    with pytest.raises(mc.MeasureError):
        mc.conductance_fit([55, 75], [50.0, -1.0])
    with pytest.raises(mc.MeasureError):
        mc.conductance_fit([55, 55], [50.0, 40.0])


def test_small_signal_ohm_sign():
    # a 50 ohm source at 0.7 V: forcing the node higher draws less current out of it
    def out(v):
        return (0.7 - v) / 50.0
    assert mc.small_signal_ohm(0.5, out(0.5), 0.52, out(0.52)) == pytest.approx(50.0)
    assert mc.small_signal_ohm(0.52, out(0.52), 0.5, out(0.5)) == pytest.approx(50.0)
    with pytest.raises(mc.MeasureError):
        mc.small_signal_ohm(0.5, 1e-3, 0.52, 1e-3)


def test_settled_mean_uses_tail():
    time = np.linspace(0, 1e-9, 1001)
    value = np.where(time < 0.5e-9, 0.0, 1.0)
    assert mc.settled_mean(time, value, 0, 1e-9) == pytest.approx(1.0)
    with pytest.raises(mc.MeasureError):
        mc.settled_mean(time[:2], value[:2], 0, 1e-9)
    with pytest.raises(ValueError):
        mc.settled_mean(time, value[:-1], 0, 1e-9)


def test_pulse_samples_baseline_and_grid():
    time = np.linspace(0, 2e-9, 2001)
    value = -0.3 + 0.2 * np.exp(-((time - 1e-9) / 50e-12) ** 2)
    samples, baseline = mc.pulse_samples(time, value, 0.5e-9, 10e-12, 100, 0.2e-9)
    assert baseline == pytest.approx(-0.3, abs=1e-6)
    assert np.argmax(samples) == 50
    assert samples.max() == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(mc.MeasureError):
        mc.pulse_samples(time, value, 0.5e-9, 10e-12, 1000, 0.2e-9)


def test_rising_crossings_and_delay():
    time = np.linspace(0, 1e-9, 10001)
    value = np.sin(2 * np.pi * 8e9 * (time - 30e-12))
    rises = mc.rising_crossings(time, value)
    assert rises[0] == pytest.approx(30e-12, abs=0.2e-12)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, 125e-12), abs=0.2e-12)
    sources = 125e-12 * np.arange(1, 6)
    # the matching edge is the one a flight time later, not the first one after the source
    assert mc.delay_after(sources, rises, 130e-12, 255e-12) == pytest.approx(155e-12, abs=0.3e-12)
    with pytest.raises(mc.MeasureError):
        mc.delay_after(sources, rises, 200e-12, 201e-12)


def test_flip_offset():
    offsets = np.arange(10.0)
    caught = offsets < 6.2
    assert mc.flip_offset(offsets, caught) == pytest.approx(6.5)
    # one disagreeing decision at the instant is allowed, in either order of the input
    caught_noisy = caught.copy()
    caught_noisy[7] = True
    assert mc.flip_offset(offsets[::-1], caught_noisy[::-1]) == pytest.approx(6.5, abs=1.0)
    with pytest.raises(mc.MeasureError):
        mc.flip_offset(offsets, ~caught)
    with pytest.raises(mc.MeasureError):
        mc.flip_offset(offsets, np.array([True, False] * 5))


def test_trim_curve_sign_magnitude():
    codes = [0, 15, 31, -15, -31]
    added = [3.0, 3.0 + 27.0, 3.0 + 50.0, 3.0 - 27.0, 3.0 - 50.0]
    curve = mc.trim_curve(codes, added)
    assert curve[0] == pytest.approx(3.0)
    assert curve[31] == pytest.approx(53.0)
    assert curve[32 + 31] == pytest.approx(-47.0)
    assert curve[5] == pytest.approx(3.0 + 9.0)
    assert curve[32 + 5] == pytest.approx(3.0 - 9.0)
    # -0 is the same as +0
    assert curve[32] == pytest.approx(curve[0])
    with pytest.raises(mc.MeasureError):
        mc.trim_curve([0, 15], [0.0, 27.0])


def test_taps_at():
    pulse = np.zeros(100)
    pulse[40] = 1.0
    taps = mc.taps_at(pulse, 1.0, 40.0, 10.0, 2, 3)
    assert list(taps) == [0, 0, 1, 0, 0, 0]
    taps = mc.taps_at(pulse, 1.0, 60.0, 10.0, 2, 3)
    assert list(taps) == [1, 0, 0, 0, 0, 0]


def test_eye_heights():
    taps = np.array([0.02, 0.3, 0.05, -0.01])
    assert mc.worst_eye_height(taps, 1) == pytest.approx(0.3 - 0.08)
    assert mc.worst_eye_height(taps, 2) == pytest.approx(0.05 - 0.33)
    # an alternating pattern puts every neighbour against the cursor
    bits = np.array([0, 1] * 8)
    height = mc.pattern_eye_height(np.array([0.1, 0.4, 0.1]), 1, bits)
    assert height == pytest.approx(0.4 - 0.2)
    with pytest.raises(mc.MeasureError):
        mc.pattern_eye_height(taps, 1, np.ones(8))


def test_eye_width():
    phases = np.arange(-10.0, 11.0)
    heights = 1.0 - (phases / 5.0) ** 2
    assert mc.eye_width(heights, phases) == pytest.approx(10.0, abs=0.5)
    assert mc.eye_width(-np.ones(21), phases) == 0.0
    with pytest.raises(mc.MeasureError):
        mc.eye_width(np.ones(21), phases)


# transmit edge timing

UI = 62.5e-12
KNOWN = {"edge_rise_ps": 0.6e-12, "edge_fall_ps": -0.4e-12, "edge_same2_ps": 0.3e-12,
         "edge_same3_ps": 1.0e-12, "edge_same4_ps": 0.8e-12, "edge_same5_ps": 0.1e-12}


def nrz_with_edges(bits, coefficients, edge=15e-12, first=200e-12):
    """Differential NRZ of BITS whose edges move by the shifts the coefficients give, as ramps."""
    bits = np.asarray(bits).astype(int)
    shifts = mc.edge_shifts(bits, coefficients)
    t = np.arange(0.0, first + (len(bits) + 1) * UI, 0.25e-12)
    v = np.full_like(t, bits[0] - 0.5)
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            centre = first + n * UI + shifts[n]
            ramp = np.clip((t - centre) / edge + 0.5, 0.0, 1.0)
            v += (bits[n] - bits[n - 1]) * ramp
    return t, 0.3 * v


def test_edge_timing_fit_recovers_known_shifts():
    from measure.prbs import prbs7
    bits = prbs7(120)
    t, v = nrz_with_edges(bits, KNOWN)
    found, spread, left = mc.edge_timing_fit(t, v, UI, 250e-12, t[-1] - UI)
    # the grid is the mean crossing, so a shift common to every edge drops out of rise and fall
    assert found["edge_rise_ps"] - found["edge_fall_ps"] == pytest.approx(1.0e-12, abs=0.05e-12)
    for name in ("edge_same2_ps", "edge_same3_ps", "edge_same4_ps", "edge_same5_ps"):
        assert found[name] == pytest.approx(KNOWN[name], abs=0.05e-12)
    assert spread > 0.5e-12 and left < 0.05e-12


def test_edge_timing_fit_tells_rise_from_fall():
    from measure.prbs import prbs7
    bits = prbs7(120)
    swapped = dict(KNOWN, edge_rise_ps=KNOWN["edge_fall_ps"], edge_fall_ps=KNOWN["edge_rise_ps"])
    t, v = nrz_with_edges(bits, swapped)
    found, _, _ = mc.edge_timing_fit(t, v, UI, 250e-12, t[-1] - UI)
    assert found["edge_rise_ps"] - found["edge_fall_ps"] == pytest.approx(-1.0e-12, abs=0.05e-12)


def test_edge_timing_fit_rejects_too_few_edges_and_garbage():
    t = np.arange(0.0, 2e-9, 1e-12)
    with pytest.raises(mc.MeasureError):
        mc.edge_timing_fit(t, np.sin(2 * np.pi * t / 1e-9), UI, 0.0, t[-1])
    v = np.sign(np.sin(2 * np.pi * t / (2 * UI)))
    v[100] = np.nan
    with pytest.raises(ValueError):
        mc.edge_timing_fit(t, v, UI, 0.0, t[-1])


def test_edge_shifts_known_pattern():
    bits = [0, 0, 0, 0, 0, 1, 0, 1, 1, 0]
    shifts = mc.edge_shifts(bits, KNOWN)
    # bit 5 rises after five zeros: every earlier bit equals bit 4
    assert shifts[5] == pytest.approx((0.6 + 0.3 + 1.0 + 0.8 + 0.1) * 1e-12)
    # bit 6 falls after a single one: bits 4, 3, 2 and 1 all differ from bit 5
    assert shifts[6] == pytest.approx((-0.4 - 0.3 - 1.0 - 0.8 - 0.1) * 1e-12)
    assert shifts[8] == 0.0 and shifts[:5].tolist() == [0.0] * 5


def test_step_slope_of_a_rectangle():
    step = UI / 16
    pulse = np.zeros(160)
    pulse[10:26] = 1.0
    slope = mc.step_slope(pulse, step, UI)
    # the step response rises by one over one step at sample 10 and stays there
    assert slope[10] == pytest.approx(0.5 / step)
    assert slope[40] == pytest.approx(0.0)
    assert slope[9] == pytest.approx(0.5 / step)
    with pytest.raises(mc.MeasureError):
        mc.step_slope(pulse, UI / 15.5, UI)


def test_pattern_eye_height_takes_late_edges_off():
    taps = np.array([0.0, 0.4, 0.05])
    slopes = np.array([0.0, 1e10, 0.0])
    bits = np.array([0, 1, 0, 0, 1, 1, 0, 1])
    assert mc.pattern_eye_height(taps, 1, bits) == pytest.approx(0.35)
    change = np.diff(bits, prepend=bits[-1])
    # every edge 2 ps late: each bit after a change loses 20 mV of its level, on both sides
    late = mc.pattern_eye_height(taps, 1, bits, slopes, change * 2e-12)
    early = mc.pattern_eye_height(taps, 1, bits, slopes, change * -2e-12)
    assert late == pytest.approx(0.31)
    assert early == pytest.approx(0.39)
    with pytest.raises(mc.MeasureError):
        mc.pattern_eye_height(taps, 1, bits, slopes, change[:-1] * 2e-12)


def test_pulse_from_run_recovers_a_known_pulse():
    shift, length = 4, 3
    pulse = np.zeros(40)
    pulse[2:9] = [0.1, 0.6, 1.0, 0.7, -0.2, 0.15, 0.05]
    run = sum(np.concatenate([np.zeros(k * shift), pulse[:pulse.size - k * shift]]) for k in range(length))
    assert np.allclose(mc.pulse_from_run(run, shift, length), pulse)
    assert np.allclose(mc.pulse_from_run(-run, shift, length), -pulse)
    # a run read as one bit shorter or longer leaves a pulse of the wrong length
    assert not np.allclose(mc.pulse_from_run(run, shift, length - 1), pulse)
    assert not np.allclose(mc.pulse_from_run(run, shift, length + 1), pulse)


def test_pulse_from_run_of_a_square_run_is_one_bit_wide():
    run = np.concatenate([np.zeros(5), np.full(24, 0.4), np.zeros(11)])
    pulse = mc.pulse_from_run(run, 8, 3)
    assert np.allclose(pulse[5:13], 0.4)
    assert np.allclose(np.delete(pulse, range(5, 13)), 0.0)


def test_pulse_from_run_places_the_fall_where_it_came():
    # a unit step response with a 3-sample rise, the run's fall 1.5 samples late
    time = np.arange(60, dtype=float)

    def step(t):
        return np.clip((t - 5) / 3, 0, 1)

    shift, length, late = 4, 3, 1.5
    run = step(time) - step(time - shift * length - late)
    pulse = mc.pulse_from_run(run, shift, length, late)
    assert np.allclose(pulse, step(time) - step(time - shift), atol=1e-9)
    # read as on time, the late fall leaves an echo one run later
    assert np.abs(mc.pulse_from_run(run, shift, length) - (step(time) - step(time - shift))).max() > 0.1


def test_pulse_from_run_longer_than_the_record_is_the_step():
    run = np.concatenate([np.zeros(3), np.full(9, 0.5)])
    assert np.allclose(mc.pulse_from_run(run, 4, 3), [0, 0, 0, 0.5, 0.5, 0.5, 0.5, 0, 0, 0, 0, 0])


def test_pulse_from_run_rejects_bad_input():
    with pytest.raises(mc.MeasureError):
        mc.pulse_from_run(np.zeros(40), 4, 3, -9.0)
    with pytest.raises(mc.MeasureError):
        mc.pulse_from_run(np.zeros(40), 4, 3, float("nan"))
    with pytest.raises(mc.MeasureError):
        mc.pulse_from_run([], 4, 3)
    with pytest.raises(mc.MeasureError):
        mc.pulse_from_run(np.full(40, np.nan), 4, 3)
    with pytest.raises(mc.MeasureError):
        mc.pulse_from_run(np.zeros(40), 2.5, 3)
    with pytest.raises(mc.MeasureError):
        mc.pulse_from_run(np.zeros((4, 10)), 2, 3)


# pulse from a bit stream by least squares

def stream_response(pulse, bits, first, step, time, offset=0.0):
    """Sum of (bit - 1/2) times PULSE (on a grid of STEP) from FIRST + k UI, plus OFFSET."""
    ui = 16 * step
    grid = np.arange(pulse.size) * step
    value = np.full_like(time, offset)
    for k, bit in enumerate(bits):
        value += (bit - 0.5) * np.interp(time - first - k * ui, grid, pulse, left=0.0, right=0.0)
    return value


def known_pulse(step, count):
    tau = np.arange(count) * step
    # a main cursor at 120 ps, a negative reflection at 280 ps and a positive one at 340 ps
    return (1.2 * np.exp(-((tau - 120e-12) / 30e-12) ** 2) - 0.06 * np.exp(-((tau - 280e-12) / 12e-12) ** 2)
            + 0.08 * np.exp(-((tau - 340e-12) / 12e-12) ** 2))


STREAM_STEP = 62.5e-12 / 16
STREAM_BITS = np.concatenate([np.ones(16, int), np.tile(np.array(
    [int(b) for b in "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110"
     "1011011110110001101001011101110011001010101111111"]), 3)])


def test_pulse_from_stream_recovers_a_known_pulse():
    count = 16 * 12
    pulse = known_pulse(STREAM_STEP, count)
    first = 1e-9
    time = np.arange(0.0, first + STREAM_BITS.size * 62.5e-12 + 1e-9, 0.5e-12)
    value = stream_response(pulse, STREAM_BITS, first, STREAM_STEP, time, offset=0.02)
    found, left = mc.pulse_from_stream(time, value, STREAM_BITS, first, 62.5e-12, STREAM_STEP, count,
                                       first + count * STREAM_STEP, first + 300 * 62.5e-12)
    assert np.max(np.abs(found - pulse)) < 2e-3
    assert left < 1e-3
    # both reflections keep their sign and size
    at = np.arange(count) * STREAM_STEP
    assert found[np.argmin(np.abs(at - 280e-12))] == pytest.approx(-0.06 + 1.2 * np.exp(-(160 / 30) ** 2), abs=2e-3)
    assert found[np.argmin(np.abs(at - 340e-12))] == pytest.approx(0.08, abs=2e-3)


def test_pulse_from_stream_reads_the_launch_time():
    # a stream launched 20 ps later than stated puts the main cursor 20 ps later
    count = 16 * 12
    pulse = known_pulse(STREAM_STEP, count)
    first = 1e-9
    time = np.arange(0.0, first + STREAM_BITS.size * 62.5e-12 + 1e-9, 0.5e-12)
    value = stream_response(pulse, STREAM_BITS, first + 20e-12, STREAM_STEP, time)
    found, _ = mc.pulse_from_stream(time, value, STREAM_BITS, first, 62.5e-12, STREAM_STEP, count,
                                    first + count * STREAM_STEP, first + 300 * 62.5e-12)
    at = np.arange(count) * STREAM_STEP
    assert at[np.argmax(found)] == pytest.approx(140e-12, abs=STREAM_STEP)


def test_pulse_from_stream_rejects_bad_input():
    count = 16 * 12
    first = 1e-9
    time = np.arange(0.0, first + STREAM_BITS.size * 62.5e-12 + 1e-9, 0.5e-12)
    value = stream_response(known_pulse(STREAM_STEP, count), STREAM_BITS, first, STREAM_STEP, time)
    start, stop = first + count * STREAM_STEP, first + 300 * 62.5e-12

    def fit(**changes):
        args = dict(time=time, value=value, bits=STREAM_BITS, first=first, ui=62.5e-12, step=STREAM_STEP,
                    count=count, start=start, stop=stop)
        args.update(changes)
        return mc.pulse_from_stream(**args)

    fit()
    garbled = value.copy()
    garbled[500] = np.nan
    for changes in (dict(value=garbled), dict(value=value[:-1]), dict(bits=np.ones(300, int)),
                    dict(bits=np.full(300, 2)), dict(bits=[]), dict(step=5e-12), dict(count=count + 3),
                    dict(start=start - 62.5e-12), dict(stop=first + STREAM_BITS.size * 62.5e-12),
                    dict(stop=start + 20 * 62.5e-12), dict(first=np.nan), dict(time=time[::-1])):
        with pytest.raises(ValueError):
            fit(**changes)


def test_edge_response_places_each_jump_at_its_bit():
    step = 1e-12
    slope = np.concatenate([np.linspace(0.0, 4e9, 11), np.linspace(4e9, 0.0, 11)[1:]])
    time = np.arange(0.0, 400e-12, 0.5e-12)
    jumps = np.zeros(6)
    jumps[2], jumps[4] = 2e-12, -1e-12
    out = mc.edge_response(time, jumps, 50e-12, 62.5e-12, slope, step)
    # bit 2 starts at 175 ps and its slope peaks 10 ps later, bit 4 at 300 ps
    assert out[np.argmin(np.abs(time - 185e-12))] == pytest.approx(2e-12 * 4e9)
    assert out[np.argmin(np.abs(time - 310e-12))] == pytest.approx(-1e-12 * 4e9)
    assert out[np.argmin(np.abs(time - 180e-12))] == pytest.approx(2e-12 * 2e9)
    assert np.all(out[time < 175e-12] == 0.0)
    with pytest.raises(mc.MeasureError):
        mc.edge_response(time, np.array([0.0, np.nan]), 50e-12, 62.5e-12, slope, step)
    with pytest.raises(mc.MeasureError):
        mc.edge_response(time, jumps, 50e-12, 62.5e-12, slope[:1], step)


def test_pulse_from_stream_takes_the_edge_shifts_out():
    # the stream as the model builds it: the pulse, and each edge late by its shift times the step's slope
    count = 16 * 12
    pulse = known_pulse(STREAM_STEP, count)
    first = 1e-9
    ui = 62.5e-12
    time = np.arange(0.0, first + STREAM_BITS.size * ui + 1e-9, 0.5e-12)
    shifts = mc.edge_shifts(STREAM_BITS, {"edge_rise_ps": 1e-12, "edge_fall_ps": -0.5e-12, "edge_same2_ps": 0.0,
                                          "edge_same3_ps": 1.5e-12, "edge_same4_ps": 1.2e-12, "edge_same5_ps": 0.0})
    jumps = np.diff(STREAM_BITS, prepend=STREAM_BITS[0]) * shifts
    slope = mc.step_slope(pulse, STREAM_STEP, ui)
    value = (stream_response(pulse, STREAM_BITS, first, STREAM_STEP, time)
             - mc.edge_response(time, jumps, first, ui, slope, STREAM_STEP))
    span = (first + count * STREAM_STEP, first + 300 * ui)
    found, left = mc.pulse_from_stream(time, value, STREAM_BITS, first, ui, STREAM_STEP, count, *span, jumps=jumps)
    assert np.max(np.abs(found - pulse)) < 3e-3
    assert left < 2e-3
    # fitted without them, the pulse takes up the shifts' linear share
    alone, _ = mc.pulse_from_stream(time, value, STREAM_BITS, first, ui, STREAM_STEP, count, *span)
    assert np.max(np.abs(alone - pulse)) > 10e-3
    with pytest.raises(mc.MeasureError):
        mc.pulse_from_stream(time, value, STREAM_BITS, first, ui, STREAM_STEP, count, *span, jumps=jumps[:-1])
    garbled = jumps.copy()
    garbled[40] = np.nan
    with pytest.raises(mc.MeasureError):
        mc.pulse_from_stream(time, value, STREAM_BITS, first, ui, STREAM_STEP, count, *span, jumps=garbled)
