from pathlib import Path

import numpy as np
import pytest

from pga.measure import (
    MeasureError,
    bandwidth,
    at_amplitude,
    compression_point,
    gain_expansion,
    gain_steps,
    harmonic_dbc,
    highpass_corner,
    peaking_db,
    phase_margin,
    read_wrdata,
    settle_time,
    first_reach,
    settled_mean,
    tone_amplitude,
    worst,
)

CASES = Path(__file__).parent / "cases"


def log_sweep(start, stop, per_decade=200):
    count = int(round(np.log10(stop / start) * per_decade)) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def db(values):
    return 20 * np.log10(np.abs(values))


# PHASE MARGIN

def test_phase_margin_one_pole():
    freq = log_sweep(1, 1e9)
    loop = 1000 / (1 + 1j * freq / 1e3)
    assert phase_margin(freq, loop) == pytest.approx(90.0, abs=0.1)


def test_phase_margin_two_equal_poles_45_degrees():
    # Each pole gives 67.5 deg at the crossover, so x = tan(67.5 deg) and |T| = 1 needs A0 = 1 + x^2.
    ratio = np.tan(np.radians(67.5))
    dc_gain = 1 + ratio ** 2
    freq = log_sweep(1, 1e9)
    loop = dc_gain / (1 + 1j * freq / 1e5) ** 2
    assert phase_margin(freq, loop) == pytest.approx(45.0, abs=0.1)


def test_phase_margin_three_poles_unwraps_past_180():
    # Three equal poles at 1 kHz with a DC gain of 1000 cross over well beyond -180 deg.
    freq = log_sweep(1, 1e9)
    loop = 1000 / (1 + 1j * freq / 1e3) ** 3
    crossover = 1e3 * np.sqrt(1000 ** (2 / 3) - 1)
    expected = 180 - 3 * np.degrees(np.arctan(crossover / 1e3))
    assert expected < 0
    assert phase_margin(freq, loop) == pytest.approx(expected, abs=0.2)


def test_phase_margin_inverted_loop():
    freq = log_sweep(1, 1e9)
    loop = -1000 / (1 + 1j * freq / 1e3)
    assert phase_margin(freq, loop) == -180.0


def test_phase_margin_no_loop_gain():
    freq = log_sweep(1, 1e9)
    loop = 0.5 / (1 + 1j * freq / 1e3)
    assert phase_margin(freq, loop) == -180.0


def test_phase_margin_takes_the_first_crossover():
    # |T| falls through 1 near 1 kHz with about 100 deg of margin, rises over 1 again above
    # 100 kHz, and falls through 1 near 3 MHz with about 53 deg.
    def loop_of(freq):
        return 1000 / (1 + 1j * freq) * (1 + 1j * freq / 1e4) ** 2 / (1 + 1j * freq / 1e6) ** 3

    fine = np.linspace(500, 2000, 1_500_001)
    crossover = fine[np.argmin(np.abs(np.abs(loop_of(fine)) - 1))]
    expected = 180 + np.degrees(np.angle(loop_of(crossover)))
    assert expected == pytest.approx(101.3, abs=0.5)

    freq = log_sweep(0.01, 1e9)
    assert phase_margin(freq, loop_of(freq)) == pytest.approx(expected, abs=0.1)


def test_phase_margin_without_crossover():
    freq = log_sweep(1, 1e6)
    loop = 1e6 / (1 + 1j * freq / 1e3)
    with pytest.raises(MeasureError):
        phase_margin(freq, loop)


@pytest.mark.parametrize("case", ["missing", "empty", "nan", "length", "order", "text"])
def test_phase_margin_garbled(case):
    freq = log_sweep(1, 1e6, 20)
    loop = 100 / (1 + 1j * freq / 1e3)
    if case == "missing":
        loop = None
    elif case == "empty":
        freq, loop = [], []
    elif case == "nan":
        loop[5] = np.nan
    elif case == "length":
        loop = loop[:-1]
    elif case == "order":
        freq = freq[::-1]
    elif case == "text":
        loop = ["1+0j"] * freq.size
        loop[3] = "gain"
    with pytest.raises(MeasureError):
        phase_margin(freq, loop)


# HIGH-PASS CORNER, BANDWIDTH, PEAKING

def test_highpass_corner_one_pole():
    freq = log_sweep(10, 1e9)
    response = (1j * freq / 1e5) / (1 + 1j * freq / 1e5)
    assert highpass_corner(freq, db(response)) == pytest.approx(1e5, rel=0.01)


def test_highpass_corner_takes_the_highest():
    # A 10 dB notch at 100 kHz lies above the 1 kHz corner, so its upper 3 dB edge is the answer.
    freq = log_sweep(10, 1e9)
    gain = db((1j * freq / 1e3) / (1 + 1j * freq / 1e3))
    gain -= 10 * np.exp(-np.log(freq / 1e5) ** 2 / 0.01)
    expected = 1e5 * np.exp(np.sqrt(0.01 * np.log(10 / 3)))
    assert highpass_corner(freq, gain) == pytest.approx(expected, rel=0.01)


def test_highpass_corner_with_gain_above_the_reference():
    # Gain 10 dB over the 10 MHz reference at 100 kHz still finds the lower 3 dB edge near 1 kHz.
    freq = log_sweep(10, 1e9)
    gain = db((1j * freq / 1e3) / (1 + 1j * freq / 1e3))
    gain += 10 * np.exp(-np.log(freq / 1e5) ** 2 / 0.1)
    assert highpass_corner(freq, gain) == pytest.approx(1e3, rel=0.01)


def test_highpass_corner_under_the_band():
    freq = log_sweep(1e6, 1e9)
    gain = db((1j * freq / 1e3) / (1 + 1j * freq / 1e3))
    with pytest.raises(MeasureError):
        highpass_corner(freq, gain)


def test_bandwidth_one_pole():
    freq = log_sweep(1e3, 1e9)
    gain = db(10 / (1 + 1j * freq / 60e6))
    assert bandwidth(freq, gain) == pytest.approx(60e6, rel=0.01)


def test_bandwidth_takes_the_first_fall():
    # A 6 dB dip at 70 MHz reaches -3 dB first, well before the 500 MHz pole.
    freq = log_sweep(1e3, 1e10)
    gain = db(1 / (1 + 1j * freq / 5e8))
    gain -= 6 * np.exp(-np.log(freq / 7e7) ** 2 / 0.05)
    expected = 7e7 * np.exp(-np.sqrt(0.05 * np.log(2)))
    assert bandwidth(freq, gain) == pytest.approx(expected, rel=0.01)


def test_bandwidth_over_the_band():
    freq = log_sweep(1e3, 1e7)
    gain = db(1 / (1 + 1j * freq / 60e6))
    with pytest.raises(MeasureError):
        bandwidth(freq, gain)


def test_peaking_two_pole():
    # Q = 2 peaks at Q / sqrt(1 - 1/(4 Q^2)), read against the gain at 10 MHz, already 0.08 dB up.
    freq = log_sweep(1e3, 1e10)
    quality = 2.0

    def response(frequency):
        s = 1j * frequency / 1e8
        return 1 / (s ** 2 + s / quality + 1)

    gain = db(response(freq))
    expected = db(quality / np.sqrt(1 - 1 / (4 * quality ** 2))) - db(response(10e6))
    assert db(response(10e6)) == pytest.approx(0.076, abs=0.001)
    assert peaking_db(freq, gain) == pytest.approx(expected, abs=0.02)


def test_peaking_flat_and_falling():
    freq = log_sweep(1e3, 1e10)
    gain = db(1 / (1 + 1j * freq / 1e9))
    assert peaking_db(freq, gain) == pytest.approx(-gain[np.searchsorted(freq, 1e7)], abs=0.01)
    assert peaking_db(freq, gain) < 0.01


def test_peaking_below_the_reference_counts():
    # A 2 dB bump at 300 kHz lies under the 10 MHz reference and is still peaking.
    freq = log_sweep(1e3, 1e10)
    gain = 2 * np.exp(-np.log(freq / 3e5) ** 2 / 0.05)
    assert peaking_db(freq, gain) == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("function", [highpass_corner, bandwidth, peaking_db])
@pytest.mark.parametrize("case", ["missing", "nan", "length", "order", "complex", "reference"])
def test_response_garbled(function, case):
    freq = log_sweep(10, 1e9, 20)
    gain = db((1j * freq / 1e5) / (1 + 1j * freq / 1e5) / (1 + 1j * freq / 1e8))
    options = {}
    if case == "missing":
        gain = None
    elif case == "nan":
        gain[7] = np.nan
    elif case == "length":
        freq = freq[1:]
    elif case == "order":
        freq = freq.copy()
        freq[[10, 11]] = freq[[11, 10]]
    elif case == "complex":
        gain = gain + 0j
    elif case == "reference":
        options["ref_freq"] = 1e10
    with pytest.raises(MeasureError):
        function(freq, gain, **options)


# GAIN STEPS

def test_gain_steps_ideal():
    result = gain_steps(np.arange(32) - 4.0)
    assert result == pytest.approx(
        {"step_min_db": 1.0, "step_max_db": 1.0, "gain_error_min_db": 0.0, "gain_error_max_db": 0.0})


@pytest.mark.parametrize("order", [1, -1])
def test_gain_steps_extremes_in_both_orders(order):
    # One small and one large step; the order of the two moves which codes carry the error.
    gains = np.arange(32, dtype=float)
    small, large = (10, 20)[::order]
    gains[small + 1:] -= 0.3
    gains[large + 1:] += 0.4
    result = gain_steps(gains)
    assert result["step_min_db"] == pytest.approx(0.7)
    assert result["step_max_db"] == pytest.approx(1.4)
    if order == 1:
        assert result["gain_error_min_db"] == pytest.approx(-0.3)
        assert result["gain_error_max_db"] == pytest.approx(0.1)
    else:
        assert result["gain_error_min_db"] == pytest.approx(0.0)
        assert result["gain_error_max_db"] == pytest.approx(0.4)


def test_gain_steps_relative_to_code_zero():
    gains = np.arange(32) * 1.02 + 7.5
    result = gain_steps(gains)
    assert result["gain_error_min_db"] == pytest.approx(0.0)
    assert result["gain_error_max_db"] == pytest.approx(31 * 0.02)
    assert result["step_min_db"] == pytest.approx(1.02)


@pytest.mark.parametrize("gains", [None, [], list(range(31)), list(range(33)), [np.nan] + list(range(31)),
                                   np.zeros((2, 16)), ["a"] * 32])
def test_gain_steps_garbled(gains):
    with pytest.raises(MeasureError):
        gain_steps(gains)


# TONE AMPLITUDE

def uneven_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / np.sum(steps)


def test_tone_amplitude_on_uneven_steps():
    time = uneven_time(1e-6, 4000)
    signal = 0.25 * np.sin(2 * np.pi * 10e6 * time + 0.7) + 1.2
    amplitude, offset = tone_amplitude(time, signal, 10e6, 5)
    assert amplitude == pytest.approx(0.25, rel=1e-3)
    assert offset == pytest.approx(1.2, abs=1e-3)


def test_tone_amplitude_ignores_start_and_harmonics():
    # A decaying start outside the window and a 3rd harmonic must not move the fundamental.
    time = uneven_time(2e-6, 8000)
    signal = 0.5 * np.cos(2 * np.pi * 5e6 * time) + 0.1 * np.sin(2 * np.pi * 15e6 * time)
    signal += 3.0 * np.exp(-time / 50e-9) - 0.4
    amplitude, offset = tone_amplitude(time, signal, 5e6, 4)
    assert amplitude == pytest.approx(0.5, rel=1e-3)
    assert offset == pytest.approx(-0.4, abs=1e-3)


def test_tone_amplitude_uses_the_last_periods():
    time = np.linspace(0, 1e-6, 5001)
    signal = np.where(time < 0.5e-6, 1.0, 0.2) * np.sin(2 * np.pi * 10e6 * time)
    amplitude, _ = tone_amplitude(time, signal, 10e6, 3)
    assert amplitude == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("case", ["missing", "short", "nan", "length", "order", "cycles", "freq", "coarse"])
def test_tone_amplitude_garbled(case):
    time = np.linspace(0, 1e-6, 2001)
    signal = np.sin(2 * np.pi * 10e6 * time)
    freq, cycles = 10e6, 3
    if case == "missing":
        signal = None
    elif case == "short":
        cycles = 20
    elif case == "nan":
        signal[-3] = np.nan
    elif case == "length":
        signal = signal[:-2]
    elif case == "order":
        time = time.copy()
        time[-5] = time[-7]
    elif case == "cycles":
        cycles = 2.5
    elif case == "freq":
        freq = -10e6
    elif case == "coarse":
        time = np.linspace(0, 1e-6, 12)
        signal = np.sin(2 * np.pi * 10e6 * time)
    with pytest.raises(MeasureError):
        tone_amplitude(time, signal, freq, cycles)


# COMPRESSION

def test_compression_point_on_a_soft_limiter():
    # out = tanh(in): the gain has fallen 1 dB where tanh(x) = r x, solved here by Newton steps.
    inputs = np.logspace(-2, 1, 300)
    outputs = np.tanh(inputs)
    ratio = 10 ** (-1 / 20)
    x = 1.0
    for _ in range(50):
        x -= (np.tanh(x) - ratio * x) / (1 / np.cosh(x) ** 2 - ratio)
    assert compression_point(inputs, outputs) == pytest.approx(np.tanh(x), rel=2e-3)


def test_compression_point_interpolates_the_output():
    # Gains of 0, 0, -0.5 and -1.5 dB put the 1 dB point halfway between the last two outputs.
    inputs = np.array([0.1, 0.2, 0.4, 0.8])
    outputs = 2 * inputs * 10 ** (np.array([0.0, 0.0, -0.5, -1.5]) / 20)
    expected = (0.8 * 10 ** (-0.5 / 20) + 1.6 * 10 ** (-1.5 / 20)) / 2
    assert compression_point(inputs, outputs) == pytest.approx(expected, rel=1e-9)


def test_compression_point_against_small_signal_not_peak():
    # Gain expansion before compression: the reference is the smallest input, not the largest gain.
    inputs = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    relative = np.array([0.0, 0.8, 0.2, -0.5, -1.5])
    outputs = inputs * 10 ** (relative / 20)
    expected = outputs[3] + 0.5 * (outputs[4] - outputs[3])
    assert compression_point(inputs, outputs) == pytest.approx(expected, rel=1e-9)


def test_compression_point_other_drop():
    inputs = np.array([0.1, 0.2, 0.4])
    outputs = inputs * 10 ** (np.array([0.0, -2.0, -4.0]) / 20)
    assert compression_point(inputs, outputs, drop_db=3.0) == pytest.approx(
        outputs[1] + 0.5 * (outputs[2] - outputs[1]))


def test_compression_point_not_reached():
    inputs = np.linspace(0.1, 1.0, 10)
    with pytest.raises(MeasureError):
        compression_point(inputs, 0.9 * inputs)


def garbled_curve(case):
    """A compressing curve spoilt in the way CASE names, with its drop."""
    inputs = np.linspace(0.1, 1.0, 10)
    outputs = np.tanh(inputs * 3)
    drop = 1.0
    if case == "missing":
        outputs = None
    elif case == "length":
        outputs = outputs[:-1]
    elif case == "nan":
        outputs[4] = np.nan
    elif case == "zero":
        outputs[0] = 0.0
    elif case == "order":
        inputs = inputs[::-1]
    elif case == "drop":
        drop = -1.0
    elif case == "flat":
        drop = 0.0
    elif case == "text":
        outputs = ["0.1"] * 9 + ["clipped"]
    return inputs, outputs, drop


@pytest.mark.parametrize("case", ["missing", "length", "nan", "zero", "order", "drop"])
def test_compression_point_garbled(case):
    with pytest.raises(MeasureError):
        compression_point(*garbled_curve(case))


# HARMONICS

def test_harmonic_dbc_of_a_pure_cubic():
    # y = x - a x^3 with x = A sin: the fundamental is A - 3 a A^3 / 4 and the third harmonic a A^3 / 4.
    time = uneven_time(2e-6, 8000)
    amplitude, cubic = 0.5, 0.2
    x = amplitude * np.sin(2 * np.pi * 10e6 * time + 0.3)
    expected = 20 * np.log10((cubic * amplitude ** 3 / 4) / (amplitude - 3 * cubic * amplitude ** 3 / 4))
    assert expected == pytest.approx(-37.73, abs=0.01)
    assert harmonic_dbc(time, x - cubic * x ** 3 + 1.1, 10e6, 8) == pytest.approx(expected, abs=0.02)


def test_harmonic_dbc_ignores_other_harmonics_and_the_start():
    time = uneven_time(2e-6, 8000)
    phase = 2 * np.pi * 5e6 * time
    signal = 0.4 * np.sin(phase) + 0.004 * np.cos(3 * phase) + 0.1 * np.sin(2 * phase) + 0.05 * np.sin(5 * phase)
    signal += 2.0 * np.exp(-time / 50e-9)
    assert harmonic_dbc(time, signal, 5e6, 4) == pytest.approx(-40.0, abs=0.02)
    assert harmonic_dbc(time, signal, 5e6, 4, harmonic=2) == pytest.approx(-12.04, abs=0.02)


@pytest.mark.parametrize("case", ["missing", "nan", "short", "coarse", "silent", "first", "fraction", "flag"])
def test_harmonic_dbc_garbled(case):
    time = np.linspace(0, 1e-6, 4001)
    signal = np.sin(2 * np.pi * 10e6 * time) + 0.01 * np.sin(6 * np.pi * 10e6 * time)
    cycles, harmonic = 4, 3
    if case == "missing":
        signal = None
    elif case == "nan":
        signal[-10] = np.nan
    elif case == "short":
        cycles = 20
    elif case == "coarse":
        time = np.linspace(0, 1e-6, 101)
        signal = np.sin(2 * np.pi * 10e6 * time)
    elif case == "silent":
        signal = np.zeros_like(time)
    elif case == "first":
        harmonic = 1
    elif case == "fraction":
        harmonic = 2.5
    elif case == "flag":
        harmonic = True
    with pytest.raises(MeasureError):
        harmonic_dbc(time, signal, 10e6, cycles, harmonic)


# GAIN EXPANSION

def outputs_for(inputs, relative_db):
    return np.asarray(inputs) * 10 ** (np.asarray(relative_db) / 20)


def test_gain_expansion_of_an_expanding_then_limiting_curve():
    # Gain 1 + x^2 - x^4 / 4 peaks at x^2 = 2 with twice the small-signal gain, and falls 1 dB near x = 2.03.
    inputs = np.linspace(0.01, 3.0, 3000)
    outputs = inputs * (1 + inputs ** 2 - inputs ** 4 / 4)
    outputs = np.where(outputs > 0, outputs, 1e-9)
    assert gain_expansion(inputs, outputs) == pytest.approx(20 * np.log10(2), abs=1e-3)
    assert compression_point(inputs, outputs) == pytest.approx(2.026 * 10 ** (-1 / 20), rel=2e-3)


def test_gain_expansion_ignores_the_gain_after_compression():
    inputs = np.array([0.1, 0.2, 0.3, 0.4])
    assert gain_expansion(inputs, outputs_for(inputs, [0.0, 0.5, -1.5, 2.0])) == pytest.approx(0.5)


@pytest.mark.parametrize("relative", [[0.0, 0.4, 0.1, 0.9, -2.0], [0.0, 0.9, 0.1, 0.4, -2.0]])
def test_gain_expansion_takes_the_largest_in_both_orders(relative):
    inputs = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    assert gain_expansion(inputs, outputs_for(inputs, relative)) == pytest.approx(0.9)


def test_gain_expansion_of_a_compressing_curve_is_zero():
    inputs = np.array([0.1, 0.2, 0.3, 0.4])
    assert gain_expansion(inputs, outputs_for(inputs, [0.0, -0.3, -0.8, -1.5])) == pytest.approx(0.0)


def test_gain_expansion_without_compression_takes_every_amplitude():
    inputs = np.array([0.1, 0.2, 0.3])
    assert gain_expansion(inputs, outputs_for(inputs, [0.0, 0.3, 0.5])) == pytest.approx(0.5)


def test_gain_expansion_is_relative_to_the_smallest_input():
    inputs = np.array([0.1, 0.2, 0.3])
    assert gain_expansion(inputs, 3.0 * outputs_for(inputs, [0.0, 0.7, -2.0])) == pytest.approx(0.7)


@pytest.mark.parametrize("case", ["missing", "length", "nan", "zero", "order", "flat", "text"])
def test_gain_expansion_garbled(case):
    with pytest.raises(MeasureError):
        gain_expansion(*garbled_curve(case))


def test_gain_expansion_up_to_an_output_level():
    # Relative gains 0, 0.2, 0.6, 1.4 dB at outputs 0.1, 0.2, 0.4 and 0.8 V: at 0.5 V, a third
    # of a doubling past 0.4 V on a log scale, the gain is 0.6 + 0.8 log2(1.25) dB.
    inputs = np.array([0.1, 0.2, 0.4, 0.8]) / 10 ** (np.array([0.0, 0.2, 0.6, 1.4]) / 20)
    outputs = np.array([0.1, 0.2, 0.4, 0.8])
    expected = 0.6 + 0.8 * np.log2(1.25)
    assert gain_expansion(inputs, outputs, up_to=0.5) == pytest.approx(expected, abs=1e-9)
    assert gain_expansion(inputs, outputs) == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("relative", [[0.0, 0.9, 0.1, 0.4, 3.0], [0.0, 0.4, 0.1, 0.9, 3.0]])
def test_gain_expansion_up_to_takes_the_largest_in_both_orders(relative):
    # The fifth step lies beyond 0.5 V, so its 3 dB must not count.
    inputs = np.array([0.01, 0.02, 0.03, 0.04, 0.2])
    outputs = outputs_for(inputs, relative) * 10
    assert outputs[3] < 0.5 < outputs[4]
    edge = relative[3] + np.log(0.5 / outputs[3]) / np.log(outputs[4] / outputs[3]) * (relative[4] - relative[3])
    assert gain_expansion(inputs, outputs, up_to=0.5) == pytest.approx(max(0.9, edge), abs=1e-9)


def test_gain_expansion_up_to_a_level_past_compression():
    inputs = np.array([0.1, 0.2, 0.3, 0.4])
    outputs = outputs_for(inputs, [0.0, 0.4, -1.5, -3.0])
    assert outputs[-1] < 0.5
    assert gain_expansion(inputs, outputs, up_to=0.5) == pytest.approx(0.4)


@pytest.mark.parametrize("level", [0.01, "half", None])
def test_gain_expansion_up_to_garbled(level):
    inputs = np.array([0.1, 0.2, 0.3, 0.4])
    outputs = outputs_for(inputs, [0.0, 0.4, 0.5, 0.6])
    if level is None:
        outputs = outputs[:-1]
        level = 0.3
    with pytest.raises(MeasureError):
        gain_expansion(inputs, outputs, up_to=level)


# LEVEL AT AN AMPLITUDE

def test_at_amplitude_of_a_cubic_distortion_curve():
    # HD3 of a cubic grows 40 dB per decade, so a log amplitude scale reads it exactly between
    # points; a linear scale would read 0.87 dB low at 0.5 between 0.4 and 0.8.
    amplitudes = np.array([0.1, 0.2, 0.4, 0.8])
    hd3 = 20 * np.log10(0.2 * amplitudes ** 2 / 4)
    expected = 20 * np.log10(0.2 * 0.5 ** 2 / 4)
    assert at_amplitude(amplitudes, hd3, 0.5) == pytest.approx(expected, abs=1e-9)
    assert at_amplitude(amplitudes, hd3, 0.1) == pytest.approx(hd3[0], abs=1e-9)


@pytest.mark.parametrize("case", ["missing", "length", "nan", "order", "zero", "below", "above", "target"])
def test_at_amplitude_garbled(case):
    amplitudes = np.array([0.1, 0.2, 0.4, 0.8])
    values = np.array([-60.0, -48.0, -36.0, -24.0])
    target = 0.5
    if case == "missing":
        values = None
    elif case == "length":
        values = values[:-1]
    elif case == "nan":
        values[2] = np.nan
    elif case == "order":
        amplitudes = np.array([0.1, 0.4, 0.2, 0.8])
    elif case == "zero":
        amplitudes = np.array([0.0, 0.2, 0.4, 0.8])
    elif case == "below":
        target = 0.05
    elif case == "above":
        target = 0.9
    elif case == "target":
        target = "half"
    with pytest.raises(MeasureError):
        at_amplitude(amplitudes, values, target)


# SETTLING

def test_settle_time_first_order_rise():
    time = uneven_time(50e-6, 5000)
    signal = 0.3 * (1 - np.exp(-time / 2e-6))
    assert settle_time(time, signal) == pytest.approx(2e-6 * np.log(10), rel=2e-3)


def test_settle_time_falling_to_a_negative_value():
    time = uneven_time(50e-6, 5000)
    signal = -0.3 * (1 - np.exp(-time / 2e-6))
    assert settle_time(time, signal, fraction=0.5) == pytest.approx(2e-6 * np.log(2), rel=2e-3)


def test_settle_time_ignores_an_early_crossing():
    # The signal passes 90% at 1 us, drops back under it, and stays beyond 90% from 5 us on.
    time = np.linspace(0, 20e-6, 20001)
    signal = np.interp(time, [0, 1e-6, 2e-6, 4e-6, 5e-6, 6e-6, 20e-6], [0, 0.9, 1.0, 0.5, 0.9, 1.0, 1.0])
    assert settle_time(time, signal, final=1.0) == pytest.approx(5e-6, rel=1e-3)


def test_settle_time_given_final():
    time = np.linspace(0, 10e-6, 10001)
    signal = 2 * (1 - np.exp(-time / 1e-6))
    assert settle_time(time, signal, final=2.0) == pytest.approx(1e-6 * np.log(10), rel=1e-3)
    assert settle_time(time, signal, fraction=0.9, final=1.0) == pytest.approx(1e-6 * np.log(2 / 1.1), rel=1e-3)


@pytest.mark.parametrize("case", ["missing", "length", "nan", "order", "zero", "never"])
def test_settle_time_garbled(case):
    time = np.linspace(0, 10e-6, 1001)
    signal = 1 - np.exp(-time / 1e-6)
    options = {}
    if case == "missing":
        time = None
    elif case == "length":
        signal = signal[1:]
    elif case == "nan":
        signal[500] = np.nan
    elif case == "order":
        time = time[::-1]
    elif case == "zero":
        signal = np.sin(2 * np.pi * time / 1e-6)
        options["final"] = 0.0
    elif case == "never":
        options["final"] = 2.0
    with pytest.raises(MeasureError):
        settle_time(time, signal, **options)


def test_settled_mean_is_time_weighted():
    # Dense samples at 0 and sparse ones at 1 must still average by time, to 0.5.
    time = np.concatenate([np.linspace(0, 1e-6, 1001), np.linspace(1.001e-6, 2e-6, 3)])
    signal = np.where(time < 1.0005e-6, 0.0, 1.0)
    assert settled_mean(time, signal, 0.0) == pytest.approx(0.5, abs=1e-3)


def test_settled_mean_from_start():
    time = uneven_time(10e-6, 3000)
    signal = np.where(time < 3.5e-6, 5.0, 0.02) + 0.01 * np.sin(2 * np.pi * 1e6 * time)
    assert settled_mean(time, signal, 4e-6) == pytest.approx(0.02, abs=2e-4)


@pytest.mark.parametrize("case", ["missing", "length", "start", "nan"])
def test_settled_mean_garbled(case):
    time = np.linspace(0, 1e-6, 101)
    signal = np.ones(101)
    start = 0.5e-6
    if case == "missing":
        signal = None
    elif case == "length":
        time = time[:-1]
    elif case == "start":
        start = 2e-6
    elif case == "nan":
        start = float("nan")
    with pytest.raises(MeasureError):
        settled_mean(time, signal, start)


# WORST

@pytest.mark.parametrize("values, expected", [([0.003, -0.012, 0.008], -0.012), ([-0.003, 0.012, -0.008], 0.012),
                                              ([0.012, -0.003], 0.012), ([-0.003, 0.012], 0.012)])
def test_worst_by_magnitude(values, expected):
    assert worst(values) == expected


def test_worst_with_key():
    assert worst([3.0, 1.0, 2.0], key=lambda value: -value) == 1.0
    assert worst([1.0, 3.0, 2.0], key=lambda value: value) == 3.0


@pytest.mark.parametrize("values", [None, [], [0.1, float("nan")], ["a", 0.2]])
def test_worst_garbled(values):
    with pytest.raises(MeasureError):
        worst(values)


# FILES

def test_read_wrdata_ac_case():
    # An ngspice 1 kohm, 1 nF low-pass written by wrdata with wr_singlescale and wr_vecnames.
    freq, (output, source) = read_wrdata(CASES / "wrdata_ac.txt", 2, complex_values=True)
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-9)
    assert freq[0] == pytest.approx(1e3)
    assert freq.size == 5
    assert output == pytest.approx(expected, rel=1e-6)
    assert source == pytest.approx(np.ones(5))


def test_read_wrdata_without_names(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" 0.0 1.0 2.0\n 1e-9 1.5 2.5\n")
    time, (first, second) = read_wrdata(path, 2)
    assert time == pytest.approx([0.0, 1e-9])
    assert first == pytest.approx([1.0, 1.5])
    assert second == pytest.approx([2.0, 2.5])


@pytest.mark.parametrize("text", ["", " time v(a)\n", " 0.0 1.0\n 1e-9\n", " 0.0 1.0\n 1e-9 nan\n", " 0.0 1.0\n 1e-9 x\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, 1)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", 1)


def test_read_wrdata_wrong_column_count():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_ac.txt", 2)


# FIRST REACH

def test_first_reach_rising():
    time = uneven_time(50e-6, 5000)
    signal = 0.3 * (1 - np.exp(-time / 2e-6))
    assert first_reach(time, signal, 0.27) == pytest.approx(2e-6 * np.log(10), rel=2e-3)


def test_first_reach_falling_and_takes_the_first_of_two_crossings():
    time = np.linspace(0, 20e-6, 20001)
    signal = np.interp(time, [0, 2e-6, 4e-6, 8e-6, 20e-6], [3.3, 2.0, 3.0, 1.0, 1.0])
    assert first_reach(time, signal, 2.5) == pytest.approx(1e-6 * 0.8 / 1.3 * 2, rel=1e-3)


def test_first_reach_refuses_a_level_never_reached():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        first_reach(time, np.linspace(0, 1, 101), 2.0)


def test_first_reach_refuses_garbled_input():
    time = np.linspace(0, 10e-6, 101)
    signal = np.linspace(0, 1, 101)
    signal[50] = np.nan
    with pytest.raises(MeasureError):
        first_reach(time, signal, 0.5)
    with pytest.raises(MeasureError):
        first_reach(time[:50], signal, 0.5)
