import math

import numpy as np
import pytest

from pga import post
from pga.measure import MeasureError


def write_ac(path, freq, out, into=None, append=False):
    into = np.ones_like(out) if into is None else into
    with open(path, "a" if append else "w") as handle:
        for f, o, i in zip(freq, out, into):
            handle.write(f"{f:.9e} {o.real:.9e} {o.imag:.9e} {i.real:.9e} {i.imag:.9e}\n")


def write_real(path, time, *columns, append=False):
    with open(path, "a" if append else "w") as handle:
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def highpass(freq, corner, gain=1.0):
    s = 1j * freq / corner
    return gain * s / (1 + s)


# GAIN

def test_gain_reads_codes_relative_to_code_zero(tmp_path):
    codes = np.arange(32)
    gains = 0.5 * 10 ** (codes / 20)
    gains[16] *= 10 ** (0.3 / 20)
    write_ac(tmp_path / "gain_codes.txt", np.full(32, 1e6), gains.astype(complex), np.full(32, 0.5 + 0j))
    figures = post.gain(tmp_path)
    assert figures["gain_code00_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain_code31_db"] == pytest.approx(31.0, abs=1e-6)
    assert figures["step_max_db"] == pytest.approx(1.3, abs=1e-6)
    assert figures["step_min_db"] == pytest.approx(0.7, abs=1e-6)
    assert figures["gain_error_max_db"] == pytest.approx(0.3, abs=1e-6)


def test_gain_divides_by_the_input(tmp_path):
    write_ac(tmp_path / "gain_codes.txt", np.full(32, 1e6), np.full(32, 2 + 0j), np.full(32, 1 + 0j))
    assert post.gain(tmp_path)["gain_code05_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_gain_refuses_a_short_record(tmp_path):
    write_ac(tmp_path / "gain_codes.txt", np.full(31, 1e6), np.ones(31, complex))
    with pytest.raises(MeasureError):
        post.gain(tmp_path)


def test_gain_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        post.gain(tmp_path)


# HIGH-PASS

def hp_record(path, corners):
    freq = np.logspace(1, 9, 161)
    for number, corner in enumerate(corners):
        write_ac(path, freq, highpass(freq, corner), append=number > 0)


@pytest.mark.parametrize("worst_code", [3, 31])
def test_hp_takes_the_highest_corner_wherever_it_lies(tmp_path, worst_code):
    corners = np.full(32, 5e3)
    corners[worst_code] = 120e3
    hp_record(tmp_path / "hp_codes.txt", corners)
    figures = post.hp(tmp_path)
    assert figures["hp_corner_hz"] == pytest.approx(120e3, rel=0.02)
    assert figures["hp_corner_code"] == worst_code
    assert figures["peaking_db"] == pytest.approx(0.0, abs=0.01)


def test_hp_refuses_a_missing_code(tmp_path):
    hp_record(tmp_path / "hp_codes.txt", np.full(31, 5e3))
    with pytest.raises(MeasureError):
        post.hp(tmp_path)


# STABILITY

def loop_record(path, gains):
    freq = np.logspace(1, 9, 161)
    for number, loop_gain in enumerate(gains):
        # the deck writes the returned signal, which is minus the loop gain
        write_ac(path, freq, -loop_gain(freq), append=number > 0)


def one_pole(freq):
    return 100 / (1 + 1j * freq / 1e3)


def two_pole(freq):
    # equal poles at 1 MHz, DC gain set for exactly 45 deg of margin
    gain = 1 + math.tan(math.radians(67.5)) ** 2
    return gain / (1 + 1j * freq / 1e6) ** 2


@pytest.mark.parametrize("order", [(one_pole, two_pole), (two_pole, one_pole)])
def test_stability_takes_the_smaller_margin(tmp_path, order):
    loop_record(tmp_path / "loop_gain.txt", order)
    figures = post.stability(tmp_path)
    assert figures["phase_margin_deg"] == pytest.approx(45.0, abs=0.5)
    assert max(figures["phase_margin_code0_deg"], figures["phase_margin_code31_deg"]) == pytest.approx(90.0, abs=1)


def test_stability_reports_an_inverted_loop(tmp_path):
    loop_record(tmp_path / "loop_gain.txt", (one_pole, lambda f: -one_pole(f)))
    figures = post.stability(tmp_path)
    assert figures["phase_margin_deg"] == -180.0
    assert figures["dc_loop_gain_code31"] == pytest.approx(-100, rel=1e-3)


# P1DB

P1DB_INPUTS = [2e-3, 6e-3, 10e-3, 12e-3, 14e-3, 16e-3, 18e-3, 22e-3, 26e-3, 32e-3, 40e-3, 50e-3, 64e-3, 80e-3, 100e-3]


def p1db_record(path, inputs, gains_db, hd3_dbc, offsets=None):
    time = np.linspace(3e-6, 4e-6, 1001)
    phase = 2 * math.pi * 10e6 * time
    offsets = np.zeros(len(inputs)) if offsets is None else offsets
    for number, (amplitude, gain_db, hd3, offset) in enumerate(zip(inputs, gains_db, hd3_dbc, offsets)):
        output = amplitude * 10 ** (gain_db / 20)
        vout = output * np.sin(phase) + output * 10 ** (hd3 / 20) * np.sin(3 * phase + 0.4) + offset
        write_real(path, time, vout, amplitude * np.sin(phase), append=number > 0)


def test_p1db_reads_expansion_compression_and_hd3(tmp_path):
    # The gain rises 0.3 dB by 0.5 V output (between the fifth and sixth steps), peaks 1.2 dB
    # up at the eighth and falls 1 dB under its small-signal value halfway between the
    # eleventh and twelfth.
    relative = np.array([0.0, 0.05, 0.1, 0.2, 0.25, 0.35, 0.6, 1.2, 0.8, 0.0, -0.6, -1.4, -2.5, -4.0, -6.0])
    inputs = np.array(P1DB_INPUTS)
    outputs = inputs * 10 ** ((30 + relative) / 20)
    assert outputs[4] < 0.5 < outputs[5]
    half_volt = 0.25 + np.log(0.5 / outputs[4]) / np.log(outputs[5] / outputs[4]) * 0.1
    hd3 = 40 * np.log10(outputs / 0.5) - 40
    shifts = np.linspace(0, -3e-3, 15)
    p1db_record(tmp_path / "p1db_runs.txt", inputs, 30 + relative, hd3, shifts)
    figures = post.p1db(tmp_path)
    assert figures["gain_expansion_db"] == pytest.approx(1.2, abs=0.01)
    assert figures["gain_expansion_half_volt_db"] == pytest.approx(half_volt, abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["op1db_v"] == pytest.approx((outputs[10] + outputs[11]) / 2, rel=2e-3)
    assert figures["offset_shift_v"] == pytest.approx(-3e-3, abs=1e-5)


def test_p1db_reads_hd3_short_of_a_clipped_step(tmp_path):
    # The output stops growing after the eighth step; 0.5 V still lies on the rising part.
    inputs = np.array(P1DB_INPUTS)
    outputs = np.minimum(inputs * 10 ** (30 / 20), 0.6)
    outputs[8:] = 0.6 - 1e-3 * np.arange(1, 8)
    hd3 = np.where(outputs < 0.55, 40 * np.log10(outputs / 0.5) - 45, -10.0)
    p1db_record(tmp_path / "p1db_runs.txt", inputs, 20 * np.log10(outputs / inputs), hd3)
    figures = post.p1db(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(-45.0, abs=0.05)
    assert figures["gain_expansion_db"] == pytest.approx(0.0, abs=1e-3)


def test_p1db_refuses_an_output_short_of_half_a_volt(tmp_path):
    inputs = np.array(P1DB_INPUTS)
    relative = np.linspace(0, -12, 15)
    p1db_record(tmp_path / "p1db_runs.txt", inputs, 20 + relative, np.full(15, -50.0))
    with pytest.raises(MeasureError):
        post.p1db(tmp_path)


def test_p1db_refuses_a_missing_step(tmp_path):
    inputs = np.array(P1DB_INPUTS[:-1])
    p1db_record(tmp_path / "p1db_runs.txt", inputs, 30 - np.linspace(0, 3, 14), np.full(14, -50.0))
    with pytest.raises(MeasureError):
        post.p1db(tmp_path)


# OFFSET

@pytest.mark.parametrize("residuals", [(3e-3, -7e-3), (-7e-3, 3e-3)])
def test_offset_keeps_the_larger_magnitude_with_its_sign(tmp_path, residuals):
    time = np.linspace(0, 60e-6, 601)
    for number, residual in enumerate(residuals):
        settling = residual + 0.5 * np.exp(-time / 5e-6)
        write_real(tmp_path / "offset_runs.txt", time, settling, append=number > 0)
    figures = post.offset(tmp_path)
    assert figures["offset_v"] == pytest.approx(-7e-3, abs=1e-4)
    assert figures["offset_positive_v"] == pytest.approx(residuals[0], abs=1e-4)


def test_offset_refuses_a_single_polarity(tmp_path):
    time = np.linspace(0, 60e-6, 601)
    write_real(tmp_path / "offset_runs.txt", time, np.zeros_like(time))
    with pytest.raises(MeasureError):
        post.offset(tmp_path)


# FUNCTION

def function_record(path, before, after, change=420e-6):
    time = np.linspace(0, change + 40e-6, int((change + 40e-6) / 5e-9) + 1)
    tone = np.sin(2 * math.pi * 1e6 * time)
    vout = np.where(time < change, before * tone, after * tone) + 0.01
    current = 100e-6 * (1 - np.exp(-time / 4e-6))
    pin = np.interp(time, [0, change, change + 1e-9, 1], [0, 0, 3.3, 3.3])
    write_real(path, time, vout, current, current * 1.2, pin)


def test_function_gain_is_code_31_over_code_0(tmp_path):
    function_record(tmp_path / "function.txt", 0.01, 0.01 * 10 ** (31 / 20))
    figures = post.function(tmp_path)
    assert figures["tran_gain_db"] == pytest.approx(31.0, abs=0.01)
    assert figures["follower_start_s"] == pytest.approx(4e-6 * math.log(10), rel=0.02)


def test_function_follows_the_code_change_of_the_record(tmp_path):
    # the code change sits earlier than in the deck, so fixed windows would miss it
    function_record(tmp_path / "function.txt", 0.01, 0.02, change=300e-6)
    assert post.function(tmp_path)["tran_gain_db"] == pytest.approx(6.02, abs=0.01)


def test_function_gain_keeps_its_sign(tmp_path):
    function_record(tmp_path / "function.txt", 0.02, 0.01)
    assert post.function(tmp_path)["tran_gain_db"] == pytest.approx(-6.02, abs=0.01)


# COMMAND

def test_command_fails_on_a_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "offset"]) == 1
    assert "offset" in capsys.readouterr().err


def test_command_refuses_an_unknown_bench(capsys):
    assert post.main(["post", "nobench"]) == 2
