import json
import re
import sys
from pathlib import Path

DESIGN = "pga_agc_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")

# Counts that the stock flow writes into its metrics, each a violation of its own kind.
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
                "detailedroute__antenna__violating__pins")
FINISH_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout", "finish__timing__drv__setup_violation_count",
                 "finish__timing__drv__hold_violation_count")

NUMBER = r"(-?\d+(?:\.\d+)?)"
STA_LINES = {
    "setup": rf"^worst slack max {NUMBER}$",
    "hold": rf"^worst slack min {NUMBER}$",
    "slew": rf"^max slew violations (\d+)$",
    "capacitance": rf"^max capacitance violations (\d+)$",
    "partial": r"^Found (\d+) partially unannotated drivers\.$",
}
DUMMY_LOAD = re.compile(r"^clkload\d+/Y$")     # the tree's dummy loads drive no net


def read_metrics(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    if not isinstance(data, dict):
        raise ValueError(f"{path}: not a table of metrics")
    return data


def count(metrics, name):
    value = metrics.get(name)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ValueError(f"metric {name} missing or not a count: {value!r}")
    return value


def flow_violations(route, finish):
    return sum(count(route, name) for name in ROUTE_COUNTS) + \
        sum(count(finish, name) for name in FINISH_COUNTS)


def sta_figures(text):
    """Slacks and violation counts of one OpenSTA session's log."""
    lines = text.splitlines()
    errors = [line for line in lines if line.startswith("Error")]
    if errors:
        raise ValueError(f"OpenSTA error: {errors[0]}")

    # drivers without parasitics
    unannotated, listing = [], False
    for line in lines:
        if "unannotated drivers" in line:
            listing = re.match(r"^Found \d+ unannotated", line) is not None
        elif listing and line.startswith(" "):
            if not DUMMY_LOAD.match(line.strip()):
                unannotated.append(line.strip())
        else:
            listing = False
    if unannotated:
        raise ValueError(f"drivers without parasitics: {', '.join(unannotated[:5])}")

    figures = {}
    for name, pattern in STA_LINES.items():
        found = [re.match(pattern, line) for line in lines]
        found = [match for match in found if match]
        if len(found) != 1:
            raise ValueError(f"OpenSTA log has {len(found)} lines for {name}")
        figures[name] = float(found[0].group(1))
    if figures.pop("partial") != 0:
        raise ValueError("partially annotated drivers")
    figures["worst"] = min(figures["setup"], figures["hold"])
    return figures


def main(work):
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    route = read_metrics(logs / "5_2_route.json")
    finish = read_metrics(logs / "6_report.json")
    violations = flow_violations(route, finish)
    slack = {}
    for corner in CORNERS:
        log = work / f"sta_{corner}.log"
        try:
            figures = sta_figures(log.read_text())
        except (OSError, ValueError) as error:
            raise ValueError(f"{log}: {error}") from error
        violations += int(figures["slew"] + figures["capacitance"])
        slack[corner] = figures["worst"]
        print(f"{corner}: setup slack {figures['setup']} ns, hold slack {figures['hold']} ns")

    print(f"cells = {count(finish, 'finish__design__instance__count__stdcell')}")
    area = finish.get("finish__design__instance__area__stdcell")
    if not isinstance(area, (int, float)) or isinstance(area, bool):
        raise ValueError(f"metric of the cells' area missing: {area!r}")
    print(f"area_um2 = {area}")
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']}")
    print(f"slack_fast_ns = {slack['fast']}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (IndexError, ValueError) as error:
        sys.exit(f"flow figures: {error}")
