import json
import os
import resource
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "pga_agc_logic.sv"
TOP = "pga_agc_logic"
TEST_MODULE = "agc.logic_tests"


def run_simulation(folder, checks):
    """Build and run the cocotb tests, returning the results file; raises when either step fails."""
    from cocotb_tools.runner import get_runner

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"missing tool: {tool}")
    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=build, always=True,
                 timescale=("1ns", "1ps"), log_file=folder / "build.log")
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                       seed=1, log_file=folder / "sim.log",
                       extra_env={"PYTHONPATH": path, "AGC_CHECKS": str(checks)})


def read_results(results_file):
    """Name and outcome of every test in cocotb's results file."""
    tests = {}
    for case in ElementTree.parse(results_file).getroot().iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        if problem is None and case.find("skipped") is not None:
            tests[case.get("name")] = "skipped"
        elif problem is not None:
            tests[case.get("name")] = (problem.get("message") or problem.text or "failed").strip()
        else:
            tests[case.get("name")] = ""
    return tests


def read_checks(checks):
    records = []
    for number, line in enumerate(checks.read_text().splitlines(), 1):
        try:
            records.append(json.loads(line))
        except json.JSONDecodeError as error:
            raise ValueError(f"{checks}:{number}: {error}") from error
    return records


def summarise(tests, records):
    """Report lines and exit status from the tests' outcomes and their check records.
    A test that did not finish counts as a failure and fails the run."""
    finished = {r["test"] for r in records if r.get("finished")}
    broken = [f"{name}: {outcome or 'did not finish'}" for name, outcome in tests.items()
              if outcome or name not in finished]
    if not tests:
        broken.append("no test ran")
    if "unknown_outputs" not in finished:
        broken.append("the reset test gave no count of unknown outputs")

    failed = [r for r in records if "check" in r and not r["ok"]]
    lines = [f"FAILED {r['check']}: {r['detail']}" for r in failed]
    lines += [f"BROKEN {line}" for line in broken]
    unknown = set()
    for record in records:
        unknown.update(record.get("unknown", []))

    lines.append(f"checks = {sum(1 for r in records if 'check' in r)}")
    lines += [f"{r['figure']} = {r['value']:.2f}" for r in records if "figure" in r]
    lines.append(f"failures = {len(failed) + len(broken)}")
    if "unknown_outputs" in finished and not tests.get("unknown_outputs"):
        lines.append(f"unknown_outputs = {len(unknown)}")
    return lines, 1 if broken else 0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "agc_logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    checks = folder / "checks.jsonl"
    checks.unlink(missing_ok=True)

    try:
        results_file = run_simulation(folder, checks)
        tests = read_results(results_file)
        records = read_checks(checks)
    except (Exception, SystemExit) as error:
        print(f"simulation did not run: {error}")
        for log in ("build.log", "sim.log"):
            if (folder / log).exists():
                print(f"--- tail of {log}")
                print("\n".join((folder / log).read_text(errors="replace").splitlines()[-20:]))
        return 1

    lines, status = summarise(tests, records)
    print("\n".join(lines))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time of the simulator: {usage.ru_utime + usage.ru_stime:.1f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
