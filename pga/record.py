import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from pga.measure import MeasureError

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s+=\s+(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<where>.+)_sample_(?P<number>\d+)$")
LOGS = ("run.log", "post.log", "command.log")


# READING

def figures(text):
    """Every 'name = number' line of a log; a name that carries no number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{name} = {value} is not a number") from None
    return found


def split_where(folder_name):
    """Run folder name into its corner and sweep point, and its sample number (0 for nominal)."""
    match = SAMPLE.match(folder_name)
    if match:
        return match["where"], int(match["number"])
    return folder_name, 0


def collect(spec_folder, failed=None):
    """bench -> where -> sample -> figures, from the run folders that signoff sim leaves.

    A run that printed no figure fails, unless FAILED is a list, which then gets the run
    folder and the first error line of its log."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise MeasureError(f"{spec_folder}: no such run folder")
    runs = {}
    for bench_folder in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        for run_folder in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
            logs = [run_folder / name for name in LOGS if (run_folder / name).is_file()]
            if not logs:
                raise MeasureError(f"{run_folder}: no log")
            found = {}
            for log in logs:
                found.update(figures(log.read_text(errors="replace")))
            if not found and failed is None:
                raise MeasureError(f"{run_folder}: no figure printed")
            if not found:
                errors = [line.strip() for log in logs for line in log.read_text(errors="replace").splitlines()
                          if "error" in line.lower() or "too small" in line.lower()]
                failed.append((f"{bench_folder.name} {run_folder.name}", errors[0] if errors else "no figure printed"))
                continue
            where, sample = split_where(run_folder.name)
            runs.setdefault(bench_folder.name, {}).setdefault(where, {})[sample] = found
    if not runs:
        raise MeasureError(f"{spec_folder}: no runs")
    return runs


# SUMMARY

def summary(samples):
    """Nominal value, and mean, sigma, least and greatest over the mismatch samples."""
    nominal = samples.get(0)
    drawn = [value for number, value in sorted(samples.items()) if number > 0]
    result = {"nominal": nominal}
    if drawn:
        values = np.array(drawn, dtype=float)
        result.update(
            mean=float(values.mean()),
            sigma=float(values.std(ddof=1)) if values.size > 1 else math.nan,
            least=float(values.min()),
            greatest=float(values.max()),
            count=int(values.size),
        )
    return result


def number(value):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    return f"{value:.4g}"


def bench_table(bench, wheres):
    names = sorted({name for samples in wheres.values() for run in samples.values() for name in run})
    columns = sorted(wheres)
    drawn = any(number > 0 for samples in wheres.values() for number in samples)
    lines = [f"### {bench}", ""]
    if drawn:
        lines.append("Each cell holds the nominal value, then the mean, sigma, least and greatest over the samples.")
        lines.append("")
    lines.append("| Figure | " + " | ".join(columns) + " |")
    lines.append("|---|" + "---|" * len(columns))
    for name in names:
        cells = []
        for where in columns:
            values = {number: run[name] for number, run in wheres[where].items() if name in run}
            result = summary(values)
            text = number(result["nominal"])
            if "mean" in result:
                text += (f" ({number(result['mean'])}, {number(result['sigma'])}, "
                         f"{number(result['least'])} to {number(result['greatest'])}, n = {result['count']})")
            cells.append(text.strip())
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def drawn_cells(config):
    """Cells that CONFIG, with what it includes, simulates from their extracted layouts."""
    cells = []
    seen = set()
    pending = [Path(config)]
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise MeasureError(f"{path}: no such configuration") from None
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: {error}") from None
        for cell in data.get("cell", []):
            if cell.get("layout") and cell["name"] not in cells:
                cells.append(cell["name"])
        if "include" in data:
            pending.append(Path(data["include"]))
    return cells


def netlist_sentence(command):
    words = command.split()
    if "--schematic" in words:
        return "Every cell is simulated from its schematic. "
    if words[:2] != ["signoff", "sim"] or len(words) < 3:
        raise MeasureError(f"not a signoff sim command: {command}")
    drawn = drawn_cells(words[2])
    if not drawn:
        return "Every cell is simulated from its schematic. "
    named = drawn[0] if len(drawn) == 1 else ", ".join(drawn[:-1]) + " and " + drawn[-1]
    return (f"{named} {'is' if len(drawn) == 1 else 'are'} simulated from the extracted layout and every other "
            "cell from its schematic, so signoff's table says 'on the schematic'. ")


# The recorded runs land in doc/runs/ one after another, so a change there is output and does not
# make the sources dirty.
def source_revision():
    def git(*words):
        done = subprocess.run(["git", *words], capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasureError(f"git {' '.join(words)}: {done.stderr.strip()}")
        return done.stdout.strip()

    revision = git("describe", "--always")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc/runs")
    return revision + ("-dirty" if changed else "")


def record(title, command, out_folder, status):
    spec_folder = Path(out_folder) / "spec"
    failed = []
    runs = collect(spec_folder, failed)
    table = spec_folder / "table.md"
    revision = source_revision()
    lines = [
        f"## {title}",
        "",
        f"Made by `{command}` at revision {revision}, which exited with status {status}. "
        + netlist_sentence(command)
        + "Testbench figures are listed after the rows.",
        "",
    ]
    if table.is_file():
        lines += ["Rows as signoff judged them:", "", table.read_text().strip(), ""]
    for bench, wheres in sorted(runs.items()):
        lines += bench_table(bench, wheres) + [""]
    if failed:
        lines += ["Runs that printed no figure:", ""] + [f"- {run}: {reason}" for run, reason in failed] + [""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 5:
        print("usage: python3 -m pga.record TITLE COMMAND OUT_FOLDER STATUS", file=sys.stderr)
        return 2
    title, command, out_folder, status = argv[1:]
    try:
        print(record(title, command, out_folder, status))
    except MeasureError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
