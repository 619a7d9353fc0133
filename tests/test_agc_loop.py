import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from agc import logic_bench, loop
from agc.loop import B, CLOCK_PERIOD, W


def write_gains(path, corners):
    path.write_text(json.dumps({"generated_by": "test", "corners": corners}))
    return path


def rising(first=0.0):
    return [first + code for code in range(32)]


# GAIN TABLES

def test_gains_file_holds_every_corner():
    tables = loop.load_gains()
    assert set(tables) == set(loop.CORNERS)
    for gains in tables.values():
        assert len(gains) == 32
        assert 28.0 < gains[31] - gains[0] < 34.0


def test_missing_gains_file_fails(tmp_path):
    with pytest.raises(ValueError):
        loop.load_gains(tmp_path / "gains.json")


def test_garbled_gains_file_fails(tmp_path):
    path = tmp_path / "gains.json"
    path.write_text('{"corners": {"tt": [0.1, 1.2,')
    with pytest.raises(ValueError):
        loop.load_gains(path)


@pytest.mark.parametrize("change", ["short", "text", "nan", "falling", "no corner"])
def test_bad_gain_tables_fail(tmp_path, change):
    corners = {corner: rising() for corner in loop.CORNERS}
    if change == "short":
        corners["tt"] = rising()[:31]
    elif change == "text":
        corners["slow_cold"][5] = "5.0"
    elif change == "nan":
        corners["slow_hot"][7] = math.nan
    elif change == "falling":
        corners["fast_hot"][10], corners["fast_hot"][11] = 11.0, 10.0
    else:
        del corners["fast_hot"]
    with pytest.raises(ValueError):
        loop.load_gains(write_gains(tmp_path / "gains.json", corners))


def test_uniform_gains_step_evenly():
    gains = loop.uniform_gains(1.5)
    assert gains[0] == 0.0
    assert gains[31] == pytest.approx(46.5)
    assert gains[10] - gains[9] == pytest.approx(1.5)


# THRESHOLDS

def test_db_of_known_ratios():
    assert loop.db(10.0) == pytest.approx(20.0)
    assert loop.db(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert loop.undb(-20.0) == pytest.approx(0.1)


def test_level_error_moves_both_thresholds():
    high = loop.thresholds(level_db=1.5)
    low = loop.thresholds(level_db=-1.5)
    assert high.vlo == pytest.approx(0.25 * 1.18850, rel=1e-4)
    assert high.vhi == pytest.approx(0.40 * 1.18850, rel=1e-4)
    assert low.vhi == pytest.approx(0.40 / 1.18850, rel=1e-4)


@pytest.mark.parametrize("narrowed", ["vhi", "vlo"])
def test_ratio_error_narrows_the_window(narrowed):
    limits = loop.thresholds(narrow_db=0.5, narrowed=narrowed)
    assert loop.db(limits.vhi / limits.vlo) == pytest.approx(loop.db(0.40 / 0.25) - 0.5)
    if narrowed == "vhi":
        assert limits.vlo == 0.25 and limits.vhi < 0.40
    else:
        assert limits.vhi == 0.40 and limits.vlo > 0.25


def test_threshold_cases_cover_both_levels_and_both_ends():
    cases = loop.threshold_cases()
    assert len(cases) == 5
    worst = [limits for name, limits in cases.items() if name != "nominal"]
    assert {round(loop.db(l.vhi / l.vlo), 3) for l in worst} == {round(loop.db(1.6) - 0.5, 3)}
    assert {l.vlo > 0.25 for l in worst} == {True, False}
    assert len({(round(l.vlo, 6), round(l.vhi, 6)) for l in worst}) == 4


def test_unknown_narrowed_threshold_fails():
    with pytest.raises(ValueError):
        loop.thresholds(narrow_db=0.5, narrowed="both")


def test_window_holds_vlo_and_not_vhi():
    limits = loop.thresholds()
    assert limits.contains(0.25)
    assert not limits.contains(0.40)
    assert not limits.contains(0.2499)


# SIGNAL

def test_tone_peak_of_a_crest_and_a_slope():
    f = 1e6
    assert loop.tone_peak(0.3, f, 0.0, 0.0, 0.5e-6) == pytest.approx(0.3)
    assert loop.tone_peak(0.3, f, 0.0, 0.0, 0.125e-6) == pytest.approx(0.3 * math.sin(math.pi / 4))
    assert loop.tone_peak(0.3, 2 * f, 0.0, 0.0, 0.125e-6) == pytest.approx(0.3)


def test_tone_peak_is_full_wave():
    # negative crest at 0.75 us only
    assert loop.tone_peak(0.3, 1e6, 0.0, 0.6e-6, 0.9e-6) == pytest.approx(0.3)


def test_tone_peak_offset_sign():
    # falling half: the negative crest plus the offset
    assert loop.tone_peak(1.0, 1e6, 0.0, 0.5e-6, 0.8e-6, offset=0.1) == pytest.approx(0.9)
    assert loop.tone_peak(1.0, 1e6, 0.0, 0.5e-6, 0.8e-6, offset=-0.1) == pytest.approx(1.1)


def test_tone_peak_of_a_reversed_interval_fails():
    with pytest.raises(ValueError):
        loop.tone_peak(1.0, 1e6, 0.0, 1e-6, 0.5e-6)


def test_source_steps_at_its_times():
    source = loop.Source(0.01)
    source.step(2e-6, 0.001)
    assert source.amplitude(1.9e-6) == 0.01
    assert source.amplitude(2e-6) == 0.001
    assert source.change_times(1e-6, 3e-6) == [2e-6]


# CHAIN

def test_chain_reaches_the_new_gain_after_its_delay():
    chain = loop.Chain(loop.uniform_gains(1.0), loop.Source(0.01))
    chain.set_code(0.0, 0)
    chain.set_code(1e-6, 20)
    assert chain.gain_db(1e-6 + 0.9 * loop.GAIN_DELAY) == 0.0
    assert chain.gain_db(1e-6 + 1.1 * loop.GAIN_DELAY) == 20.0


def test_chain_kick_decays_with_its_time_constant():
    chain = loop.Chain(loop.uniform_gains(1.0), loop.Source(0.0))
    chain.set_code(0.0, 5)
    assert chain.offset(0.5e-6) == 0.0
    chain.set_code(1e-6, 6)
    assert chain.offset(1e-6) == pytest.approx(loop.KICK)
    assert chain.offset(1e-6 + loop.KICK_TAU) == pytest.approx(loop.KICK / math.e)


def test_chain_kick_of_a_coarse_step_lasts_longer():
    chain = loop.Chain(loop.uniform_gains(1.0), loop.Source(0.0))
    chain.set_code(0.0, 9)
    chain.set_code(1e-6, 9 - loop.COARSE_CODES)
    assert chain.offset(1e-6) == pytest.approx(loop.COARSE_KICK)
    assert chain.offset(1e-6 + loop.COARSE_KICK_TAU) == pytest.approx(loop.COARSE_KICK / math.e)
    chain.set_code(20e-6, 9)
    assert chain.offset(20e-6) == pytest.approx(loop.COARSE_KICK * (1 + math.exp(-19e-6 / loop.COARSE_KICK_TAU)))


def test_chain_peak_adds_gain_and_kick():
    chain = loop.Chain(loop.uniform_gains(1.0), loop.Source(0.01))
    chain.set_code(0.0, 20)
    assert chain.peak(10e-6, 11e-6) == pytest.approx(0.1)
    chain.set_code(20e-6, 26)
    assert chain.peak(20e-6, 20.05e-6) < 0.1 + loop.KICK
    settled = chain.peak(20e-6 + 2 * loop.GAIN_DELAY, 21e-6 + 2 * loop.GAIN_DELAY)
    kick = loop.COARSE_KICK * math.exp(-2 * loop.GAIN_DELAY / loop.COARSE_KICK_TAU)
    assert settled == pytest.approx(0.2 * 0.99763 + kick, rel=1e-3)


# DETECTOR

def test_detector_latches_until_clear():
    detector = loop.Detector(loop.thresholds(), delay_cycles=0)
    assert detector.step(0.30, False) == (False, True)
    assert detector.step(0.10, False) == (False, True)
    assert detector.step(0.45, False) == (True, True)
    assert detector.step(0.10, False) == (True, True)
    assert detector.step(0.45, True) == (False, False)
    assert detector.step(0.10, False) == (False, False)


def test_detector_delay_holds_the_old_state():
    detector = loop.Detector(loop.thresholds(), delay_cycles=2)
    assert detector.step(0.45, False) == (False, False)
    assert detector.step(0.10, True) == (False, False)
    assert detector.step(0.10, False) == (True, True)
    assert detector.step(0.10, False) == (False, False)


# MEASUREMENTS

def test_settle_time_takes_the_last_change_in_either_order():
    assert loop.settle_time([(1e-6, 5), (3e-6, 4)], 0.0) == pytest.approx(3e-6)
    assert loop.settle_time([(3e-6, 4), (1e-6, 5)], 0.0) == pytest.approx(3e-6)
    assert loop.settle_time([(1e-6, 5), (3e-6, 4)], 2e-6) == pytest.approx(1e-6)
    assert loop.settle_time([(1e-6, 5)], 2e-6) == 0.0


def test_changes_between_counts_half_open():
    changes = [(1e-6, 5), (2e-6, 4), (3e-6, 3)]
    assert loop.changes_between(changes, 2e-6, 3e-6) == 1
    assert loop.changes_between(changes, 0.0, 10e-6) == 3


def test_final_peak_takes_the_largest_in_either_order():
    assert loop.final_peak([0.9, 0.1, 0.3, 0.2], 3) == 0.3
    assert loop.final_peak([0.9, 0.3, 0.1, 0.2], 3) == 0.3
    assert loop.final_peak([0.9, 0.2, 0.1, 0.3], 3) == 0.3


@pytest.mark.parametrize("cycles", [0, 5])
def test_final_peak_without_enough_cycles_fails(cycles):
    with pytest.raises(ValueError):
        loop.final_peak([0.1, 0.2, 0.3], cycles)


@pytest.mark.parametrize("old, new, ok", [
    (10, 11, True), (10, 9, True), (10, 6, True), (3, 0, True), (1, 0, True),
    (10, 14, False), (10, 12, False), (4, 1, False), (0, 31, False), (31, 0, False), (5, 0, False),
])
def test_agc_steps(old, new, ok):
    assert loop.agc_step_ok(old, new) is ok


def test_input_for_output_inverts_the_gain():
    gains = loop.uniform_gains(1.0)
    assert loop.input_for_output(gains, 20, 0.3) == pytest.approx(0.03)


def test_release_codes_counts_rises_to_vlo():
    gains = loop.uniform_gains(1.0)
    limits = loop.thresholds()
    amplitude = 0.25 / loop.undb(10.0)
    assert loop.release_codes(gains, 4, amplitude, limits) == 6
    assert loop.release_codes(gains, 12, amplitude, limits) == 0
    assert loop.release_codes(gains, 0, 1e-6, limits) == 31


def test_release_bound_grows_by_a_blanking_and_a_window():
    assert loop.release_bound(0) == 0.0
    one = loop.release_bound(1)
    assert one == pytest.approx((3 * W + 5) * CLOCK_PERIOD)
    assert loop.release_bound(2) - one == pytest.approx((B + W) * CLOCK_PERIOD)


# BENCH RESULTS

RESULTS_XML = """<testsuites><testsuite name="all">
<testcase name="passes" classname="agc.logic_tests"/>
<testcase name="fails" classname="agc.logic_tests"><failure message="boom"/></testcase>
<testcase name="skips" classname="agc.logic_tests"><skipped/></testcase>
</testsuite></testsuites>"""


def test_results_file_gives_each_outcome(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS_XML)
    assert logic_bench.read_results(path) == {"passes": "", "fails": "boom", "skips": "skipped"}


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS_XML[:80])
    with pytest.raises(Exception):
        logic_bench.read_results(path)
    with pytest.raises(OSError):
        logic_bench.read_results(tmp_path / "missing.xml")


def test_garbled_checks_fail(tmp_path):
    path = tmp_path / "checks.jsonl"
    path.write_text('{"check": "a", "ok": true}\n{"check": "b", "ok"\n')
    with pytest.raises(ValueError):
        logic_bench.read_checks(path)


def test_bench_without_its_simulator_fails(tmp_path):
    root = Path(logic_bench.__file__).resolve().parents[1]
    env = {**os.environ, "PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path / "run")}
    result = subprocess.run([sys.executable, "-m", "agc.logic_bench"], cwd=root, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "missing tool: iverilog" in result.stdout
    assert "failures =" not in result.stdout


def finished(*names):
    return [{"test": name, "finished": True} for name in names]


def test_summary_of_a_clean_run():
    records = finished("unknown_outputs", "level_sweep") + [
        {"test": "level_sweep", "check": "a", "ok": True, "detail": ""},
        {"test": "level_sweep", "figure": "settle_12db_us", "value": 14.071}]
    lines, status = logic_bench.summarise({"unknown_outputs": "", "level_sweep": ""}, records)
    assert status == 0
    assert lines == ["checks = 1", "settle_12db_us = 14.07", "failures = 0", "unknown_outputs = 0"]


def test_summary_counts_failed_checks_and_unknown_bits():
    records = finished("unknown_outputs", "level_sweep") + [
        {"test": "level_sweep", "check": "a", "ok": False, "detail": "code 3"},
        {"test": "level_sweep", "check": "b", "ok": False, "detail": "code 4"},
        {"test": "unknown_outputs", "unknown": ["clr", "code[0]"]},
        {"test": "level_sweep", "unknown": ["code[0]", "code[4]"]}]
    lines, status = logic_bench.summarise({"unknown_outputs": "", "level_sweep": ""}, records)
    assert status == 0
    assert "FAILED a: code 3" in lines and "FAILED b: code 4" in lines
    assert "failures = 2" in lines
    assert "unknown_outputs = 3" in lines


@pytest.mark.parametrize("tests, names", [
    ({"unknown_outputs": "", "level_sweep": "boom"}, ("unknown_outputs", "level_sweep")),
    ({"unknown_outputs": "", "level_sweep": ""}, ("unknown_outputs",)),
    ({"unknown_outputs": "skipped", "level_sweep": ""}, ("unknown_outputs", "level_sweep")),
    ({}, ()),
])
def test_summary_of_a_broken_run_fails(tests, names):
    lines, status = logic_bench.summarise(tests, finished(*names))
    assert status == 1
    assert any(line.startswith("BROKEN") for line in lines)
    assert "failures = 0" not in lines


def test_summary_without_the_reset_test_gives_no_unknown_count():
    lines, status = logic_bench.summarise({"level_sweep": ""}, finished("level_sweep"))
    assert status == 1
    assert not any(line.startswith("unknown_outputs") for line in lines)
