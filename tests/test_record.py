import math

import pytest

from pga.measure import MeasureError
from pga import record as record_module
from pga.record import collect, figures, split_where, summary


def write_run(folder, bench, where, run_log="", post_log=None):
    run = folder / "spec" / bench / where
    run.mkdir(parents=True)
    (run / "run.log").write_text(run_log)
    if post_log is not None:
        (run / "post.log").write_text(post_log)
    return run


# LOG LINES

def test_figures_reads_name_number_lines_only():
    text = "Circuit: * run at tt\nbw_hz = 1.25e+08\n  peaking_db = -0.5\nNo. of Data Rows : 1\nx=3\n"
    assert figures(text) == {"bw_hz": 1.25e8, "peaking_db": -0.5}


def test_figures_keeps_the_sign():
    assert figures("offset_v = -0.013\n")["offset_v"] == -0.013


def test_figures_fails_on_a_name_without_a_number():
    with pytest.raises(MeasureError):
        figures("bw_hz = failed\n")


# RUN FOLDERS

def test_split_where_sample_and_sweep():
    assert split_where("slow_cold_sample_12") == ("slow_cold", 12)
    assert split_where("fast_hot_vicm_0.6") == ("fast_hot_vicm_0.6", 0)
    assert split_where("tt") == ("tt", 0)


def test_summary_of_samples_in_both_orders():
    for drawn in ({1: 1.0, 2: 3.0}, {1: 3.0, 2: 1.0}):
        result = summary({0: 2.5, **drawn})
        assert result["nominal"] == 2.5
        assert result["mean"] == pytest.approx(2.0)
        assert result["sigma"] == pytest.approx(math.sqrt(2.0))
        assert result["least"] == 1.0
        assert result["greatest"] == 3.0
        assert result["count"] == 2


def test_summary_nominal_only():
    assert summary({0: 7.0}) == {"nominal": 7.0}


def test_collect_reads_both_logs(tmp_path):
    write_run(tmp_path, "gain", "tt", "step_min_db = 0.9\n", "gain_code00_db = -0.2\n")
    write_run(tmp_path, "gain", "tt_sample_1", "step_min_db = 0.8\n")
    runs = collect(tmp_path / "spec")
    assert runs["gain"]["tt"][0] == {"step_min_db": 0.9, "gain_code00_db": -0.2}
    assert runs["gain"]["tt"][1] == {"step_min_db": 0.8}


def test_collect_fails_on_a_missing_folder(tmp_path):
    with pytest.raises(MeasureError):
        collect(tmp_path / "spec")


def test_collect_fails_on_a_run_without_figures(tmp_path):
    write_run(tmp_path, "gain", "tt", "Circuit: * run at tt\n")
    with pytest.raises(MeasureError):
        collect(tmp_path / "spec")


def test_collect_fails_on_a_run_without_logs(tmp_path):
    (tmp_path / "spec" / "gain" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError):
        collect(tmp_path / "spec")


def write_configs(tmp_path):
    (tmp_path / "top.toml").write_text('include = "lower.toml"\n[[cell]]\nname = "pga_gain8"\nlayout = "b.gds"\n')
    (tmp_path / "lower.toml").write_text('[[cell]]\nname = "pga_fine"\nlayout = "a.gds"\n[[cell]]\nname = "pga_bias"\n')


def test_drawn_cells_follow_the_include(tmp_path, monkeypatch):
    write_configs(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert record_module.drawn_cells("top.toml") == ["pga_gain8", "pga_fine"]


def test_netlist_sentence_names_the_drawn_cells(tmp_path, monkeypatch):
    write_configs(tmp_path)
    monkeypatch.chdir(tmp_path)
    sentence = record_module.netlist_sentence("signoff sim top.toml gain --corner tt")
    assert sentence.startswith("pga_gain8 and pga_fine are simulated from the extracted layout")
    assert record_module.netlist_sentence("signoff sim top.toml gain --schematic").startswith("Every cell")


def test_netlist_sentence_fails_on_a_missing_configuration(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError):
        record_module.netlist_sentence("signoff sim none.toml gain")


def test_netlist_sentence_fails_on_another_command():
    with pytest.raises(MeasureError):
        record_module.netlist_sentence("ngspice -b deck.sp")


def test_source_revision_ignores_the_records(tmp_path, monkeypatch):
    import subprocess
    monkeypatch.chdir(tmp_path)
    for words in (["init", "-q"], ["config", "user.email", "a@b"], ["config", "user.name", "a"]):
        subprocess.run(["git", *words], check=True)
    (tmp_path / "doc" / "runs").mkdir(parents=True)
    (tmp_path / "doc" / "runs" / "x.md").write_text("a\n")
    (tmp_path / "deck.sp").write_text("a\n")
    subprocess.run(["git", "add", "."], check=True)
    subprocess.run(["git", "commit", "-q", "-m", "a"], check=True)
    (tmp_path / "doc" / "runs" / "x.md").write_text("b\n")
    assert not record_module.source_revision().endswith("-dirty")
    (tmp_path / "deck.sp").write_text("b\n")
    assert record_module.source_revision().endswith("-dirty")


def test_source_revision_fails_outside_a_checkout(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(MeasureError):
        record_module.source_revision()


def test_collect_lists_a_failed_run_when_asked(tmp_path):
    write_run(tmp_path, "agc_long", "slow_cold_case_4.0",
              "doAnalyses: TRAN:  Timestep too small; time = 0.000123687\ntran simulation(s) aborted\n")
    write_run(tmp_path, "agc_long", "slow_cold_case_1.0", "final_code = 23\n")
    failed = []
    runs = collect(tmp_path / "spec", failed)
    assert runs["agc_long"]["slow_cold_case_1.0"][0]["final_code"] == 23
    assert failed == [("agc_long slow_cold_case_4.0", "doAnalyses: TRAN:  Timestep too small; time = 0.000123687")]
    with pytest.raises(MeasureError):
        collect(tmp_path / "spec")
