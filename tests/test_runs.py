import math

import numpy as np
import pytest

from pga import runs
from pga.measure import MeasureError


def write_real(path, time, *columns, append=False):
    with open(path, "a" if append else "w") as handle:
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def pins_for(codes):
    return [np.array([3.3 * ((code >> bit) & 1) for code in codes]) for bit in (4, 3, 2, 1, 0)]


# SETTLING IN A BAND

def test_band_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 100001)
    signal = 10e-3 * np.exp(-time / 5e-6)
    settle = runs.band_settle_time(time, signal, 0.0, 1e-3, 0.0)
    assert settle == pytest.approx(5e-6 * math.log(10), rel=0.01)


def test_band_settle_time_from_below_and_above():
    time = np.linspace(0, 100e-6, 100001)
    for sign in (1, -1):
        signal = 0.5 + sign * 4e-3 * np.exp(-time / 2e-6)
        settle = runs.band_settle_time(time, signal, 0.0, 1e-3, 0.5)
        assert settle == pytest.approx(2e-6 * math.log(4), rel=0.01)


def test_band_settle_time_counts_from_the_start_given():
    time = np.linspace(0, 100e-6, 100001)
    signal = np.where(time < 20e-6, 0.0, 10e-3 * np.exp(-(time - 20e-6) / 5e-6))
    assert runs.band_settle_time(time, signal, 20e-6, 1e-3, 0.0) == pytest.approx(5e-6 * math.log(10), rel=0.01)


def test_band_settle_time_fails_when_the_signal_ends_outside():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        runs.band_settle_time(time, np.full_like(time, 5e-3), 0.0, 1e-3, 0.0)


def test_band_settle_time_refuses_a_negative_band():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        runs.band_settle_time(time, np.zeros_like(time), 0.0, -1e-3, 0.0)


# GAIN PINS

def test_gain_codes_weights_g4_first():
    assert list(runs.gain_codes(pins_for([5, 16, 31, 0]))) == [5, 16, 31, 0]


def test_gain_codes_needs_five_pins():
    with pytest.raises(MeasureError):
        runs.gain_codes(pins_for([1, 2])[:4])


# STEPS

def steps_record(path, dip=0.9):
    # codes 15, 16 and 7, with an output that settles exponentially after each step
    time = np.linspace(0, 150e-6, 150001)
    changes = (50e-6, 100e-6)
    codes = np.where(time < changes[0], 15, np.where(time < changes[1], 16, 7))
    vout = np.zeros_like(time)
    for change, kick, tau in ((changes[0], 20e-3, 2e-6), (changes[1], -5e-3, 4e-6)):
        after = time >= change
        vout[after] = kick * np.exp(-(time[after] - change) / tau)
    tail = np.full_like(time, 100e-6)
    tail[(time > changes[0]) & (time < changes[0] + 1e-6)] = dip * 100e-6
    write_real(path, time, vout, tail, tail, np.full_like(time, 100e-6), *pins_for(codes))


def test_steps_settling_kick_and_tail_dip(tmp_path):
    steps_record(tmp_path / "steps.txt")
    figures = runs.steps(tmp_path)
    assert figures["step_15_16_settle_s"] == pytest.approx(2e-6 * math.log(20), rel=0.02)
    assert figures["step_16_07_settle_s"] == pytest.approx(4e-6 * math.log(5), rel=0.02)
    assert figures["step_15_16_kick_v"] == pytest.approx(20e-3, rel=0.01)
    assert figures["step_15_16_gain16_tail_min_ratio"] == pytest.approx(0.9, rel=1e-6)
    assert figures["step_15_16_fine_tail_min_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["step_settle_max_s"] == pytest.approx(4e-6 * math.log(5), rel=0.02)


def test_steps_refuses_a_record_without_steps(tmp_path):
    time = np.linspace(0, 10e-6, 1001)
    write_real(tmp_path / "steps.txt", time, np.zeros_like(time), *(np.ones_like(time),) * 3,
               *pins_for(np.full(time.size, 31)))
    with pytest.raises(MeasureError):
        runs.steps(tmp_path)


def test_steps_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        runs.steps(tmp_path)


# TONE

def test_tone_shift_against_the_smallest_tone(tmp_path):
    time = np.linspace(0, 20e-6, 4001)
    means = [0.0, 0.001, -0.004, 0.002, 0.003]
    for index, (amplitude, mean) in enumerate(zip([0.05, 0.1, 0.2, 0.35, 0.5], means)):
        vout = mean + amplitude * np.sin(2 * math.pi * 1e6 * time)
        write_real(tmp_path / "tone_runs.txt", time, vout, vout / 35, append=index > 0)
    figures = runs.tone(tmp_path)
    assert figures["tone_shift_v"] == pytest.approx(-0.004, abs=1e-5)
    assert figures["tone_output_max_v"] == pytest.approx(0.5, rel=1e-3)
    assert figures["tone4_shift_v"] == pytest.approx(0.002, abs=1e-5)
    assert figures["tone4_output_v"] == pytest.approx(0.35, rel=1e-3)


def test_tone_refuses_a_missing_step(tmp_path):
    time = np.linspace(0, 20e-6, 4001)
    for index in range(4):
        write_real(tmp_path / "tone_runs.txt", time, np.sin(2e6 * math.pi * time), time, append=index > 0)
    with pytest.raises(MeasureError):
        runs.tone(tmp_path)


# SAFE OPERATING AREA

SOA_LOG = """\
@@ window code31 startup
OSDI(debug) n.xdut.xcore.xout.xms1.nsg13_hv_pmos: PSP103VA: Vds=-3.4 has exceeded Vds_max=3
OSDI(debug) n.xdut.xcore.xfine.xmng22.nsg13_hv_nmos: PSP103VA: Vgs=3.6 has exceeded Vgs_max=3
@@ window code31 settled
OSDI(debug) n.xdut.xcore.xfine.xmng22.nsg13_hv_nmos: PSP103VA: Vgs=3.2 has exceeded Vgs_max=3
OSDI(debug) n.xdut.xcore.xfine.xmng22.nsg13_hv_nmos: PSP103VA: Vgs=3.6 has exceeded Vgs_max=3
OSDI(debug) n.xdut.xcore.xout.xms1.nsg13_hv_pmos: PSP103VA: Vds=-3.1 has exceeded Vds_max=3
OSDI(debug) n.xdut.xcore.xout.xms2.nsg13_hv_pmos: PSP103VA: Vds=-2.9 has exceeded Vds_max=3
OSDI(debug) n.xdut.xcore.xg8.xmtf.nsg13_hv_nmos: PSP103VA: Vdb=3.5 has exceeded Vdb_max=1.6
@@ window end
Note: Simulation executed from .control section
"""


def test_soa_report_keeps_the_worst_in_either_order():
    lines = [line for line in SOA_LOG.splitlines() if "has exceeded" in line]
    for text in ("\n".join(lines), "\n".join(reversed(lines))):
        worst = runs.soa_report(text)
        assert worst[("n.xdut.xcore.xfine.xmng22.nsg13_hv_nmos", "Vgs")] == (3.6, 3.0)
        assert worst[("n.xdut.xcore.xout.xms1.nsg13_hv_pmos", "Vds")] == (-3.4, 3.0)
        assert len(worst) == 4


def test_soa_report_fails_on_an_unread_line():
    with pytest.raises(MeasureError):
        runs.soa_report("OSDI(debug) garbled: Vgs has exceeded\n")


def test_soa_windows_keep_their_own_reports():
    windows = runs.soa_windows(SOA_LOG)
    assert set(windows) == {"code31_startup", "code31_settled"}
    assert windows["code31_startup"][("n.xdut.xcore.xout.xms1.nsg13_hv_pmos", "Vds")] == (-3.4, 3.0)
    assert windows["code31_settled"][("n.xdut.xcore.xout.xms1.nsg13_hv_pmos", "Vds")] == (-3.1, 3.0)


def test_soa_windows_refuse_a_report_outside_a_window():
    with pytest.raises(MeasureError):
        runs.soa_windows(SOA_LOG + "OSDI(debug) n.x.xm1.nsg13_hv_nmos: PSP103VA: Vgs=3.2 has exceeded Vgs_max=3\n")


def test_soa_windows_refuse_a_log_without_markers():
    with pytest.raises(MeasureError):
        runs.soa_windows("\n".join(line for line in SOA_LOG.splitlines() if not line.startswith("@@")))


def test_soa_windows_refuse_a_window_opened_twice():
    with pytest.raises(MeasureError):
        runs.soa_windows(SOA_LOG.replace("@@ window code31 settled", "@@ window code31 startup"))


def test_soa_counts_analog_devices_apart_from_the_logic(tmp_path):
    (tmp_path / "run.log").write_text(SOA_LOG)
    figures = runs.soa(tmp_path)
    assert figures["soa_code31_settled_devices"] == 1.0
    assert figures["soa_code31_settled_max_v"] == pytest.approx(3.1)
    assert figures["soa_code31_settled_logic_devices"] == 1.0
    assert figures["soa_code31_startup_max_v"] == pytest.approx(3.4)
    assert "xmtf" in (tmp_path / "soa_code31_settled.txt").read_text()


def test_soa_refuses_a_missing_log(tmp_path):
    with pytest.raises(MeasureError):
        runs.soa(tmp_path)


# AGC STEPS

def tone_with_envelope(envelope, stop=20e-6):
    time = np.arange(0, stop, 5e-9)
    return time, envelope(time) * np.sin(2 * np.pi * 1e6 * time + 0.3)


# The tone's last peak inside the excess lies at 7.70 us, and a sample above the band
# follows it until 7.755 us.
@pytest.mark.parametrize("excess, expected", [(1.10, 2.755e-6), (0.80, 3e-6), (1.01, 0.0)])
def test_envelope_settle_sees_an_excess_either_way(excess, expected):
    time, signal = tone_with_envelope(lambda t: 0.3 * np.where((t >= 5e-6) & (t < 8e-6), excess, 1.0))
    settle, final = runs.envelope_settle(time, signal, 5e-6, 19e-6, 0.25, 1e-6)
    assert final == pytest.approx(0.3, rel=1e-3)
    assert settle == pytest.approx(expected, abs=0.02e-6)


def test_envelope_settle_widens_with_a_narrower_band():
    time, signal = tone_with_envelope(lambda t: 0.3 * (1 + 0.1 * np.exp(-np.clip(t - 5e-6, 0, None) / 1e-6)))
    narrow, _ = runs.envelope_settle(time, signal, 5e-6, 19e-6, 0.25, 1e-6)
    wide, _ = runs.envelope_settle(time, signal, 5e-6, 19e-6, 0.5, 1e-6)
    # 10% decaying with 1 us passes 2.9% and 5.9% at 1.24 and 0.53 us, and the last
    # tone peaks above them lie at 1.20 and 0.20 us
    assert narrow == pytest.approx(1.205e-6, abs=0.03e-6)
    assert wide == pytest.approx(0.23e-6, abs=0.03e-6)


def test_envelope_settle_refuses_a_short_or_missing_record():
    time, signal = tone_with_envelope(lambda t: 0.3 + 0 * t)
    with pytest.raises(MeasureError):
        runs.envelope_settle(time, signal, 15e-6, 19e-6, 0.25, 1e-6)
    with pytest.raises(MeasureError):
        runs.envelope_settle(time, signal, 5e-6, 25e-6, 0.25, 1e-6)
    with pytest.raises(MeasureError):
        runs.envelope_settle(time, None, 5e-6, 19e-6, 0.25, 1e-6)


def write_agc_long(path, changes, enable_edges, levels, windows=10):
    time = np.arange(0, 1.1e-6 + windows * 3.2e-6, 5e-9)
    code = np.full(time.size, 31)
    for moment, value in changes:
        code[time >= moment] = value
    starts = 1.1e-6 + 3.2e-6 * np.arange(windows)
    clear = np.where(np.any([(time >= s) & (time < s + 50e-9) for s in starts], axis=0), 1.2, 0.0)
    enable = np.zeros_like(time)
    for begin, end in enable_edges:
        enable[(time >= begin) & (time < end)] = 1.2
    envelope = np.zeros_like(time)
    for moment, value in levels:
        envelope[time >= moment] = value
    vout = 0.3 * np.sin(2 * np.pi * 1e6 * time)
    bits = [np.where((code >> bit) & 1, 1.2, 0.0) for bit in (4, 3, 2, 1, 0)]
    write_real(path, time, vout, *bits, enable, clear, envelope)


def test_agc_long_times_each_event_to_its_first_quiet_window(tmp_path):
    write_agc_long(tmp_path / "agc_long.txt", [(1.3e-6, 27), (11e-6, 30), (14.6e-6, 31)],
                   [(1e-6, 1)], [(0.5e-6, 0.01), (10e-6, 0.001)])
    figures = runs.agc_long(tmp_path)
    assert figures["event1_enable_settle_s"] == pytest.approx(6.5e-6, abs=0.05e-6)
    assert figures["event1_enable_code"] == 27
    assert figures["event2_level_at_s"] == pytest.approx(10e-6, abs=0.01e-6)
    assert figures["event2_level_settle_s"] == pytest.approx(10.3e-6, abs=0.05e-6)
    assert figures["event2_level_code"] == 31
    assert figures["code_changes_settled"] == 0
    assert figures["final_code"] == 31


def test_agc_long_reads_the_manual_code_after_a_disable(tmp_path):
    write_agc_long(tmp_path / "agc_long.txt", [(1.3e-6, 27), (8e-6, 31), (14e-6, 27)],
                   [(1e-6, 7.9e-6), (13e-6, 1)], [(0.5e-6, 0.01)])
    figures = runs.agc_long(tmp_path)
    assert figures["event2_disable_code"] == 31
    assert figures["event3_enable_code"] == 27


def test_agc_long_refuses_a_loop_that_never_enables(tmp_path):
    write_agc_long(tmp_path / "agc_long.txt", [], [], [(0.5e-6, 0.01)])
    with pytest.raises(MeasureError):
        runs.agc_long(tmp_path)
