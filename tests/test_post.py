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

def hp_record(path, corners, bumps=None):
    """One sweep per corner, the deck's order: +20 mV for codes 0 to 31, then -20 mV."""
    freq = np.logspace(1, 9, 161)
    bumps = np.zeros(len(corners)) if bumps is None else bumps
    for number, (corner, bump) in enumerate(zip(corners, bumps)):
        # a bump of `bump` in amplitude centred on 100 kHz, nothing left at 10 MHz
        shape = 1 + bump * np.exp(-((np.log10(freq) - 5) ** 2) / 0.05)
        write_ac(path, freq, highpass(freq, corner) * shape, append=number > 0)


@pytest.mark.parametrize("sign", [0, 1])
@pytest.mark.parametrize("worst_code", [3, 31])
def test_hp_takes_the_highest_corner_wherever_it_lies(tmp_path, sign, worst_code):
    corners = np.full((2, 32), 5e3)
    corners[1 - sign, 7] = 60e3
    corners[sign, worst_code] = 120e3
    hp_record(tmp_path / "hp_codes.txt", corners.ravel())
    figures = post.hp(tmp_path)
    assert figures["hp_corner_hz"] == pytest.approx(120e3, rel=0.02)
    assert figures["hp_corner_code"] == worst_code
    assert figures[f"hp_corner_{post.OFFSET_SIGNS[sign]}_hz"] == pytest.approx(120e3, rel=0.02)
    assert figures[f"hp_corner_{post.OFFSET_SIGNS[1 - sign]}_hz"] == pytest.approx(60e3, rel=0.02)
    assert figures["peaking_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("bumps", [(0.06, 0.12), (0.12, 0.06)])
def test_hp_takes_the_larger_peaking_of_both_offsets(tmp_path, bumps):
    levels = np.zeros((2, 32))
    levels[0, 31] = bumps[0]
    levels[1, 31] = bumps[1]
    hp_record(tmp_path / "hp_codes.txt", np.full(64, 1e3), levels.ravel())
    figures = post.hp(tmp_path)
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(1.12), abs=0.02)
    assert figures["peaking_positive_db"] == pytest.approx(20 * math.log10(1 + bumps[0]), abs=0.02)
    assert figures["peaking_negative_db"] == pytest.approx(20 * math.log10(1 + bumps[1]), abs=0.02)


@pytest.mark.parametrize("count", [32, 63])
def test_hp_refuses_a_missing_sweep(tmp_path, count):
    hp_record(tmp_path / "hp_codes.txt", np.full(count, 5e3))
    with pytest.raises(MeasureError):
        post.hp(tmp_path)


# STABILITY

def loop_record(path, gains):
    """The deck's order: codes 0, 15, 16 and 31 at +20 mV, then at -20 mV."""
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


CODES = (0, 15, 16, 31)
RUN_NAMES = [f"code{code}_{sign}" for sign in ("positive", "negative") for code in CODES]


@pytest.mark.parametrize("worst", range(8))
def test_stability_takes_the_smallest_margin(tmp_path, worst):
    gains = [one_pole] * 8
    gains[worst] = two_pole
    loop_record(tmp_path / "loop_gain.txt", gains)
    figures = post.stability(tmp_path)
    assert figures["phase_margin_deg"] == pytest.approx(45.0, abs=0.5)
    for number, name in enumerate(RUN_NAMES):
        expected = 45.0 if number == worst else 90.0
        assert figures[f"phase_margin_{name}_deg"] == pytest.approx(expected, abs=1)
    code = CODES[worst % 4]
    for other in CODES:
        expected = 45.0 if other == code else 90.0
        assert figures[f"phase_margin_code{other}_deg"] == pytest.approx(expected, abs=1)


def test_stability_reports_an_inverted_loop(tmp_path):
    gains = [one_pole] * 8
    gains[7] = lambda f: -one_pole(f)
    loop_record(tmp_path / "loop_gain.txt", gains)
    figures = post.stability(tmp_path)
    assert figures["phase_margin_deg"] == -180.0
    assert figures["dc_loop_gain_code31"] == pytest.approx(-100, rel=1e-3)
    assert figures["dc_loop_gain_code0"] == pytest.approx(100, rel=1e-3)


def test_stability_keeps_each_code_apart(tmp_path):
    # a loop gain of 100 at code 16 and 10 elsewhere, at either offset
    gains = [one_pole if code == 16 else (lambda f: 0.1 * one_pole(f)) for _ in range(2) for code in CODES]
    loop_record(tmp_path / "loop_gain.txt", gains)
    figures = post.stability(tmp_path)
    assert figures["dc_loop_gain_code16"] == pytest.approx(100, rel=1e-3)
    assert figures["dc_loop_gain_code15"] == pytest.approx(10, rel=1e-3)


def test_stability_refuses_a_single_offset(tmp_path):
    loop_record(tmp_path / "loop_gain.txt", [one_pole] * 4)
    with pytest.raises(MeasureError):
        post.stability(tmp_path)


# P1DB

P1DB_INPUTS = [2e-3, 6e-3, 10e-3, 12e-3, 14e-3, 16e-3, 18e-3, 22e-3, 26e-3, 32e-3, 40e-3, 50e-3, 64e-3, 80e-3]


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
    relative = np.array([0.0, 0.05, 0.1, 0.2, 0.25, 0.35, 0.6, 1.2, 0.8, 0.0, -0.6, -1.4, -2.5, -4.0])
    inputs = np.array(P1DB_INPUTS)
    outputs = inputs * 10 ** ((30 + relative) / 20)
    assert outputs[4] < 0.5 < outputs[5]
    half_volt = 0.25 + np.log(0.5 / outputs[4]) / np.log(outputs[5] / outputs[4]) * 0.1
    hd3 = 40 * np.log10(outputs / 0.5) - 40
    shifts = np.linspace(0, -3e-3, 14)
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
    outputs[8:] = 0.6 - 1e-3 * np.arange(1, 7)
    hd3 = np.where(outputs < 0.55, 40 * np.log10(outputs / 0.5) - 45, -10.0)
    p1db_record(tmp_path / "p1db_runs.txt", inputs, 20 * np.log10(outputs / inputs), hd3)
    figures = post.p1db(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(-45.0, abs=0.05)
    assert figures["gain_expansion_db"] == pytest.approx(0.0, abs=1e-3)


def test_p1db_refuses_an_output_short_of_half_a_volt(tmp_path):
    inputs = np.array(P1DB_INPUTS)
    relative = np.linspace(0, -12, 14)
    p1db_record(tmp_path / "p1db_runs.txt", inputs, 20 + relative, np.full(14, -50.0))
    with pytest.raises(MeasureError):
        post.p1db(tmp_path)


def test_p1db_refuses_a_missing_step(tmp_path):
    inputs = np.array(P1DB_INPUTS[:-1])
    p1db_record(tmp_path / "p1db_runs.txt", inputs, 30 - np.linspace(0, 3, 13), np.full(13, -50.0))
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

def follower(time, ramp, tau, final=-200e-6, overshoot=0.0):
    """A PMOS drain current (negative) that starts at the end of the supply ramp."""
    after = np.clip(time - ramp, 0, None)
    if overshoot:
        return final * (1 + overshoot * np.exp(-after / tau))
    return final * (1 - np.exp(-after / tau))


def function_record(path, before=0.01, after=0.01 * 10 ** (31 / 20), change=102e-6, ramp=2e-6,
                    code0=(4e-6, 4e-6), code31=(3e-6, 3e-6), drives=(-0.025, 0.010), overshoot=0.0):
    # power-up at code 0, code 31 from the change on
    time = np.arange(0, change + 40e-6, 5e-9)
    tone = np.sin(2 * math.pi * 1e6 * time)
    vout = np.where(time < change, before * tone, after * tone) + 0.01
    supply = np.interp(time, [0, ramp], [0, 3.3])
    pin = np.interp(time, [0, change, change + 1e-9, 1], [0, 0, 3.3, 3.3])
    drive = drives[0] * np.exp(-np.clip(time - ramp, 0, None) / 10e-6)
    currents = [follower(time, ramp, tau, overshoot=overshoot) for tau in code0]
    write_real(path, time, vout, *currents, pin, supply, drive)

    # power-up at code 31
    time = np.arange(0, ramp + 60e-6, 5e-9)
    supply = np.interp(time, [0, ramp], [0, 3.3])
    drive = drives[1] * np.exp(-np.clip(time - ramp, 0, None) / 10e-6)
    currents = [follower(time, ramp, tau) for tau in code31]
    write_real(path, time, np.zeros_like(time), *currents, supply, supply, drive, append=True)
    (path.parent / "run.log").write_text("Total analysis time (seconds) = 16.5\nTotal analysis time (seconds) = 5.25\n")


def test_function_gain_is_code_31_over_code_0(tmp_path):
    function_record(tmp_path / "function.txt")
    figures = post.function(tmp_path)
    assert figures["tran_gain_db"] == pytest.approx(31.0, abs=0.01)
    assert figures["cpu_s"] == pytest.approx(21.75)


def test_function_refuses_a_run_log_without_both_times(tmp_path):
    function_record(tmp_path / "function.txt")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 16.5\n")
    with pytest.raises(MeasureError):
        post.function(tmp_path)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 16.5\nTotal analysis time (seconds) = soon\n")
    with pytest.raises(MeasureError):
        post.function(tmp_path)


def test_function_follows_the_code_change_of_the_record(tmp_path):
    # the code change sits later than in the deck, so fixed windows would miss it
    function_record(tmp_path / "function.txt", 0.01, 0.02, change=150e-6)
    assert post.function(tmp_path)["tran_gain_db"] == pytest.approx(6.02, abs=0.01)


def test_function_gain_keeps_its_sign(tmp_path):
    function_record(tmp_path / "function.txt", 0.02, 0.01)
    assert post.function(tmp_path)["tran_gain_db"] == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("ramp", [2e-6, 200e-6])
def test_function_times_the_followers_from_the_end_of_the_ramp(tmp_path, ramp):
    function_record(tmp_path / "function.txt", change=ramp + 100e-6, ramp=ramp)
    figures = post.function(tmp_path)
    assert figures["follower_start_code0_s"] == pytest.approx(4e-6 * math.log(10), rel=0.01)
    assert figures["follower_start_code31_s"] == pytest.approx(3e-6 * math.log(10), rel=0.01)


@pytest.mark.parametrize("code0, code31", [((8e-6, 2e-6), (3e-6, 3e-6)), ((2e-6, 2e-6), (3e-6, 8e-6))])
def test_function_start_is_the_slower_follower_of_the_slower_power_up(tmp_path, code0, code31):
    function_record(tmp_path / "function.txt", code0=code0, code31=code31)
    figures = post.function(tmp_path)
    assert figures["follower_start_s"] == pytest.approx(8e-6 * math.log(10), rel=0.01)
    assert figures["follower_start_code0_s"] == pytest.approx(max(code0) * math.log(10), rel=0.01)
    assert figures["follower_start_code31_s"] == pytest.approx(max(code31) * math.log(10), rel=0.01)


def test_function_start_waits_for_an_overshoot_to_settle(tmp_path):
    # starts 30% high, so it sits inside 90% from the ramp on but leaves the band above
    function_record(tmp_path / "function.txt", overshoot=0.3)
    assert post.function(tmp_path)["follower_start_code0_s"] == pytest.approx(4e-6 * math.log(3), rel=0.01)


@pytest.mark.parametrize("drives", [(-0.025, 0.010), (0.010, -0.025)])
def test_function_trim_drive_one_microsecond_after_the_ramp(tmp_path, drives):
    function_record(tmp_path / "function.txt", drives=drives)
    figures = post.function(tmp_path)
    decay = math.exp(-0.1)
    assert figures["trim_drive_start_code0_v"] == pytest.approx(drives[0] * decay, rel=1e-3)
    assert figures["trim_drive_start_code31_v"] == pytest.approx(drives[1] * decay, rel=1e-3)
    assert figures["trim_drive_start_v"] == pytest.approx(-0.025 * decay, rel=1e-3)


def test_function_refuses_a_follower_still_moving_at_the_code_change(tmp_path):
    function_record(tmp_path / "function.txt", code0=(4e-6, 100e-6))
    with pytest.raises(MeasureError):
        post.function(tmp_path)


def test_function_refuses_a_single_power_up(tmp_path):
    path = tmp_path / "function.txt"
    function_record(path)
    lines = path.read_text().splitlines()
    restart = next(n for n in range(1, len(lines)) if float(lines[n].split()[0]) == 0.0)
    path.write_text("\n".join(lines[:restart]) + "\n")
    with pytest.raises(MeasureError):
        post.function(tmp_path)


def test_function_refuses_a_record_without_the_trim_drive(tmp_path):
    path = tmp_path / "function.txt"
    function_record(path)
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(MeasureError):
        post.function(tmp_path)


# COMMAND

def test_command_fails_on_a_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "offset"]) == 1
    assert "offset" in capsys.readouterr().err


def test_command_refuses_an_unknown_bench(capsys):
    assert post.main(["post", "nobench"]) == 2
