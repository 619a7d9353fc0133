import numpy as np
import pytest

from pga import post
from pga.measure import MeasureError, code_changes, code_waveform, first_quiet_window, peak, rising_edges


# DIGITAL WAVEFORMS

def square(time, period, high=1.2):
    return np.where((time % period) >= period / 2, high, 0.0)


def test_rising_edges_of_a_clock():
    time = np.linspace(0, 200e-9, 2001)
    edges = rising_edges(time, square(time, 50e-9), 0.6)
    assert edges == pytest.approx([25e-9, 75e-9, 125e-9, 175e-9], abs=0.2e-9)


def test_rising_edges_interpolate_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert rising_edges(time, [0.0, 0.0, 1.0, 1.0], 0.25) == pytest.approx([1.25])
    assert rising_edges(time, [1.0, 1.0, 0.0, 0.0], 0.5).size == 0


def test_code_waveform_weighs_the_first_bit_most():
    time = np.array([0.0, 1.0, 2.0])
    high, low = np.full(3, 1.2), np.zeros(3)
    assert list(code_waveform(time, [high, low, low, low, low], 0.6)) == [16, 16, 16]
    assert list(code_waveform(time, [low, low, low, low, high], 0.6)) == [1, 1, 1]
    assert list(code_waveform(time, [low, high, [0, 1.2, 1.2], low, high], 0.6)) == [9, 13, 13]


def test_code_waveform_refuses_missing_bits():
    with pytest.raises(MeasureError):
        code_waveform([0.0, 1.0], [], 0.6)
    with pytest.raises(MeasureError):
        code_waveform([0.0, 1.0], [[0.0]], 0.6)


def test_code_changes_merge_bit_skew():
    # 16 to 15 passes 0, 31 and 7 while its bits switch within 2 ns
    time = np.array([0, 10, 11, 12, 13, 100, 200]) * 1e-9
    codes = [16, 16, 0, 31, 15, 15, 14]
    assert code_changes(time, codes, 5e-9) == [(pytest.approx(11e-9), 15), (pytest.approx(200e-9), 14)]
    assert len(code_changes(time, codes, 0.0)) == 4


def test_code_changes_of_a_steady_code():
    assert code_changes([0.0, 1.0, 2.0], [27, 27, 27], 5e-9) == []


def test_first_quiet_window_skips_windows_with_a_change():
    starts = [1.0, 2.0, 3.0, 4.0]
    assert first_quiet_window(starts, [1.5], 1.0) == 3.0
    assert first_quiet_window(starts, [2.5], 1.0) == 2.0
    assert first_quiet_window(starts, [1.5, 2.0], 1.0) == 4.0
    assert first_quiet_window(starts, [], 2.5) == 4.0


def test_first_quiet_window_refuses_a_loop_that_never_rests():
    with pytest.raises(MeasureError):
        first_quiet_window([1.0, 2.0, 3.0], [1.5, 2.5], 1.0)


def test_peak_takes_either_polarity_inside_its_span():
    time = np.linspace(0, 4e-6, 4001)
    signal = 0.3 * np.sin(2 * np.pi * 1e6 * time)
    signal[3500] = -0.9
    assert peak(time, signal, 0, 3e-6) == pytest.approx(0.3, abs=1e-3)
    assert peak(time, signal, 0, 4e-6) == pytest.approx(0.9)
    assert peak(time, -signal, 0, 4e-6) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        peak(time, signal, 1e-6, 5e-6)


# AGC TESTBENCH

def write_agc(path, time, vout, code, enable, clear, supply=-3e-3, logic_supply=-20e-6, detector_supply=150e-6):
    bits = [np.where((code >> bit) & 1, 1.2, 0.0) for bit in (4, 3, 2, 1, 0)]
    columns = [vout, *bits, enable, clear, np.zeros_like(time), np.zeros_like(time),
               np.full_like(time, supply), np.full_like(time, logic_supply), np.full_like(time, detector_supply)]
    with open(path, "w") as handle:
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def agc_record(tmp_path, changes, amplitude=0.3, windows=8, analyses=1):
    """A loop enabled at 1 us whose windows open every 3.2 us from 1.1 us."""
    time = np.arange(0, 1.1e-6 + windows * 3.2e-6 + 1e-6, 5e-9)
    code = np.full(time.size, 31)
    for moment, value in changes:
        code[time >= moment] = value
    starts = 1.1e-6 + 3.2e-6 * np.arange(windows + 1)
    clear = np.where(np.any([(time >= s) & (time < s + 50e-9) for s in starts], axis=0), 1.2, 0.0)
    vout = amplitude * np.sin(2 * np.pi * 1e6 * time)
    write_agc(tmp_path / "agc.txt", time, vout, code, np.where(time >= 1e-6, 1.2, 0.0), clear)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n" * analyses)
    return post.agc(tmp_path)


def test_agc_counts_changes_after_the_first_quiet_window(tmp_path):
    figures = agc_record(tmp_path, [(1.3e-6, 27), (12e-6, 26), (20e-6, 27)])
    assert figures["settle_time_s"] == pytest.approx(6.5e-6, abs=0.05e-6)
    assert figures["code_changes"] == 3
    assert figures["code_changes_settled"] == 2
    assert figures["final_code"] == 27
    assert figures["settled_peak_v"] == pytest.approx(0.3, abs=2e-3)
    assert figures["idd_a"] == pytest.approx(3e-3)
    assert figures["iddd_a"] == pytest.approx(20e-6)
    assert figures["detector_idd_a"] == pytest.approx(150e-6)
    assert figures["cpu_s"] == 12.5


def test_agc_of_a_loop_at_rest(tmp_path):
    figures = agc_record(tmp_path, [(1.3e-6, 27)], amplitude=0.45)
    assert figures["code_changes_settled"] == 0
    assert figures["settled_peak_v"] == pytest.approx(0.45, abs=3e-3)


def test_agc_refuses_a_loop_that_never_rests(tmp_path):
    changes = [(1.3e-6 + 3.2e-6 * n, 20 + n % 2) for n in range(8)]
    with pytest.raises(MeasureError):
        agc_record(tmp_path, changes)


def test_agc_refuses_a_record_too_short_for_two_windows(tmp_path):
    with pytest.raises(MeasureError):
        agc_record(tmp_path, [(1.3e-6, 27)], windows=2)


def test_agc_refuses_a_missing_or_doubled_time_line(tmp_path):
    with pytest.raises(MeasureError):
        agc_record(tmp_path, [(1.3e-6, 27)], analyses=0)
    with pytest.raises(MeasureError):
        agc_record(tmp_path, [(1.3e-6, 27)], analyses=2)


def test_agc_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        post.agc(tmp_path)
