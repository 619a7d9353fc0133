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

    # tests that did not finish are failures, and make the run fail
    finished = {r["test"] for r in records if r.get("finished")}
    broken = [f"{name}: {outcome or 'did not finish'}" for name, outcome in tests.items()
              if outcome or name not in finished]
    if not tests:
        broken.append("no test ran")
    if "unknown_outputs" not in finished:
        broken.append("the reset test gave no count of unknown outputs")

    failed = [r for r in records if "check" in r and not r["ok"]]
    for record in failed:
        print(f"FAILED {record['check']}: {record['detail']}")
    for line in broken:
        print(f"BROKEN {line}")

    unknown = set()
    for record in records:
        unknown.update(record.get("unknown", []))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"checks = {sum(1 for r in records if 'check' in r)}")
    for record in records:
        if "figure" in record:
            print(f"{record['figure']} = {record['value']:.2f}")
    print(f"failures = {len(failed) + len(broken)}")
    print(f"unknown_outputs = {len(unknown)}")
    print(f"cpu time of the simulator: {usage.ru_utime + usage.ru_stime:.1f} s")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
