import json

import pytest

from agc import flow_report

STA_LOG = """Found 2 unannotated drivers.
 clkload0/Y
 clkload1/Y
Found 0 partially unannotated drivers.
worst slack max 38.8618
worst slack min 0.2572
max slew violations 0
max capacitance violations 0
Startpoint: lo_pipe[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
  0.0000    0.0000   clock clk (rise edge)
"""


def route_metrics(**changes):
    metrics = {name: 0 for name in flow_report.ROUTE_COUNTS}
    metrics.update(changes)
    return metrics


def finish_metrics(**changes):
    metrics = {name: 0 for name in flow_report.FINISH_COUNTS}
    metrics["finish__design__instance__count__stdcell"] = 197
    metrics["finish__design__instance__area__stdcell"] = 3175.2
    metrics.update(changes)
    return metrics


# OPENSTA LOG

def test_sta_figures_of_a_clean_log():
    figures = flow_report.sta_figures(STA_LOG)
    assert figures == {"setup": 38.8618, "hold": 0.2572, "slew": 0, "capacitance": 0,
                       "worst": 0.2572}


def test_worst_slack_in_either_order():
    setup_worse = STA_LOG.replace("max 38.8618", "max -0.5000").replace("min 0.2572", "min 0.3000")
    hold_worse = STA_LOG.replace("max 38.8618", "max 0.3000").replace("min 0.2572", "min -0.5000")
    assert flow_report.sta_figures(setup_worse)["worst"] == -0.5
    assert flow_report.sta_figures(hold_worse)["worst"] == -0.5


def test_violation_counts_are_read():
    text = STA_LOG.replace("slew violations 0", "slew violations 3")
    assert flow_report.sta_figures(text)["slew"] == 3


@pytest.mark.parametrize("change", [
    ("worst slack min 0.2572\n", ""),
    ("worst slack max 38.8618", "worst slack max n/a"),
    ("max capacitance violations 0\n", ""),
    ("Found 0 partially", "Found 1 partially"),
    (" clkload1/Y", " code_reg/Q"),
    ("worst slack max 38.8618\n", "worst slack max 38.8618\nworst slack max 1.0\n"),
    ("Found 2 unannotated", "Error: cannot read file 6_final.spef.\nFound 2 unannotated"),
])
def test_bad_sta_logs_fail(change):
    with pytest.raises(ValueError):
        flow_report.sta_figures(STA_LOG.replace(*change))


def test_empty_sta_log_fails():
    with pytest.raises(ValueError):
        flow_report.sta_figures("")


# FLOW METRICS

def test_flow_violations_add_every_kind():
    route = route_metrics(detailedroute__route__drc_errors=3)
    finish = finish_metrics(finish__timing__drv__max_fanout=2)
    assert flow_report.flow_violations(route, finish) == 5
    assert flow_report.flow_violations(route_metrics(), finish_metrics()) == 0


@pytest.mark.parametrize("value", [None, True, "0", 1.5, -1])
def test_bad_counts_fail(value):
    route = route_metrics(detailedroute__route__drc_errors=value)
    if value is None:
        del route["detailedroute__route__drc_errors"]
    with pytest.raises(ValueError):
        flow_report.flow_violations(route, finish_metrics())


def test_garbled_or_missing_metrics_fail(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__drv__max_slew": ')
    with pytest.raises(ValueError):
        flow_report.read_metrics(path)
    with pytest.raises(ValueError):
        flow_report.read_metrics(tmp_path / "missing.json")


# WHOLE REPORT

def write_work(folder, finish, logs=("slow", "fast")):
    metrics = folder / "logs" / flow_report.PLATFORM / flow_report.DESIGN / "base"
    metrics.mkdir(parents=True)
    (metrics / "5_2_route.json").write_text(json.dumps(route_metrics()))
    (metrics / "6_report.json").write_text(json.dumps(finish))
    for corner in logs:
        (folder / f"sta_{corner}.log").write_text(STA_LOG)


def test_report_prints_every_figure(tmp_path, capsys):
    write_work(tmp_path, finish_metrics())
    flow_report.main(tmp_path)
    out = capsys.readouterr().out
    for line in ("cells = 197", "area_um2 = 3175.2", "violations = 0",
                 "slack_slow_ns = 0.2572", "slack_fast_ns = 0.2572"):
        assert line in out.splitlines()


def test_report_without_a_corner_fails(tmp_path):
    write_work(tmp_path, finish_metrics(), logs=("slow",))
    with pytest.raises(ValueError):
        flow_report.main(tmp_path)


def test_report_without_the_area_fails(tmp_path):
    finish = finish_metrics()
    del finish["finish__design__instance__area__stdcell"]
    write_work(tmp_path, finish)
    with pytest.raises(ValueError):
        flow_report.main(tmp_path)
