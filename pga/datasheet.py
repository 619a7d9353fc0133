import csv
import json
import math
import re
import sys
from pathlib import Path

from pga.measure import MeasureError
from pga.record import collect, drawn_cells

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
BEGIN = "<!-- BEGIN characteristics (written by pga/datasheet.py) -->"
END = "<!-- END characteristics -->"
CHAIN = "transistors, drawn blocks extracted"
MODEL = "model"
SMALL_SIGNAL = "small signal (AC at 1 MHz)"

# parameter, bench.figure (or several for a least and a greatest), unit, scale, source, note
CHARACTERISTICS = (
    ("Gain at code 0", "gain.gain_code00_db", "dB", 1, CHAIN, SMALL_SIGNAL),
    ("Gain at code 31", "gain.gain_code31_db", "dB", 1, CHAIN, SMALL_SIGNAL),
    ("Gain step", ("gain.step_min_db", "gain.step_max_db"), "dB", 1, CHAIN, SMALL_SIGNAL + ", 31 steps"),
    ("Gain error against code 0", ("gain.gain_error_min_db", "gain.gain_error_max_db"), "dB", 1, CHAIN,
     SMALL_SIGNAL),
    ("-3 dB bandwidth", "bandwidth.bw_hz", "MHz", 1e-6, CHAIN, "code 31, 2 pF per side"),
    ("High-pass corner", "hp.hp_corner_hz", "kHz", 1e-3, CHAIN, "highest of the 32 codes"),
    ("Gain peaking", "hp.peaking_db", "dB", 1, CHAIN, "above the 10 MHz gain, 32 codes"),
    ("Offset-loop phase margin", "stability.phase_margin_deg", "deg", 1, CHAIN, "codes 0, 15, 16 and 31"),
    ("Input noise density", "noise.irn_v_rthz", "nV/rtHz", 1e9, CHAIN, "10 MHz, code 31, 100 ohm source"),
    ("Supply current", "power.idd_a", "mA", 1e3, CHAIN, "code 31"),
    ("Output 1 dB compression", "p1db.op1db_v", "V", 1, CHAIN, "peak differential, 10 MHz, code 31"),
    ("Gain rise up to 0.5 V out", "p1db.gain_expansion_half_volt_db", "dB", 1, CHAIN, "10 MHz, code 31"),
    ("HD3 at 0.5 V out", "p1db.hd3_dbc", "dBc", 1, CHAIN, "10 MHz, code 31"),
    ("Follower start, code 0", "function.follower_start_code0_s", "us", 1e6, CHAIN, "from a 2 us supply ramp"),
    ("Follower start, code 31", "function.follower_start_code31_s", "us", 1e6, CHAIN, "from a 2 us supply ramp"),
    ("Transient gain, code 31 over code 0", "function.tran_gain_db", "dB", 1, CHAIN, "1 MHz tone"),
    ("Worst step error", "model.model_step_error_db", "dB", 1, MODEL, "largest distance of a step from 1 dB"),
    ("Worst step error", "model.chain_step_error_db", "dB", 1, CHAIN, "same run as the model's"),
    ("Model against transistors", "model.step_error_diff_db", "dB", 1, MODEL, "difference of the worst step errors"),
    ("Input noise density", "model.model_irn_v_rthz", "nV/rtHz", 1e9, MODEL, "10 MHz, code 31"),
    ("gain16 k", "model.model_gain16_k", "units", 1, MODEL, "k0 + M/2 in switched units"),
    ("gain16 beta", "model.model_gain16_beta", "", 1, MODEL, "unit input gm over unit load gm"),
    ("gain8 k", "model.model_gain8_k", "units", 1, MODEL, "k0 + M/2 in switched units"),
    ("gain8 beta", "model.model_gain8_beta", "", 1, MODEL, "unit input gm over unit load gm"),
    ("fine k", "model.model_fine_k", "half units", 1, MODEL, "k0 + M/2 in switched half units"),
    ("fine beta", "model.model_fine_beta", "", 1, MODEL, "unit input gm over unit load gm"),
)

# parameter, row of the specification under mismatch, unit, scale
MISMATCH = (
    ("Smallest gain step", "gain_step_min_mismatch", "dB", 1),
    ("Largest gain step", "gain_step_max_mismatch", "dB", 1),
    ("Least gain error", "gain_error_min_mismatch", "dB", 1),
    ("Greatest gain error", "gain_error_max_mismatch", "dB", 1),
    ("Residual output offset, 20 mV input offset of either sign", "offset", "mV", 1e3),
)
SAMPLES = re.compile(r"^(?P<corner>[a-z_]+), 3sigma of (?P<count>\d+) samples$")


def figure(runs, name, corner):
    bench, key = name.split(".")
    try:
        return runs[bench][corner][0][key]
    except KeyError:
        return None


def _text(value, scale):
    if value is None:
        return ""
    scaled = value * scale
    return f"{scaled:.3g}" if abs(scaled) < 100 else f"{scaled:.0f}"


def characteristics(runs):
    lines = ["| Parameter | Min | Typ | Max | Unit | Conditions | Source |", "|---|---|---|---|---|---|---|"]
    for parameter, names, unit, scale, source, note in CHARACTERISTICS:
        least_name, greatest_name = (names, names) if isinstance(names, str) else names
        least = [v for v in (figure(runs, least_name, c) for c in CORNERS) if v is not None]
        greatest = [v for v in (figure(runs, greatest_name, c) for c in CORNERS) if v is not None]
        if not least or not greatest:
            raise MeasureError(f"no run printed {least_name} or {greatest_name}")
        typical = figure(runs, least_name, "tt") if least_name == greatest_name else None
        count = len(least)
        where = f"{count} corners" if count > 1 else "tt only"
        lines.append(f"| {parameter} | {_text(min(least), scale)} | {_text(typical, scale)} | "
                     f"{_text(max(greatest), scale)} | {unit} | {note + ', ' if note else ''}{where} | {source} |")
    return lines


def mismatch(rows):
    """signoff's mean less and plus 3 sigma of each row under mismatch, at each corner."""
    lines = ["| Parameter | Corner | Mean less 3 sigma | Mean plus 3 sigma | Unit | Samples |",
             "|---|---|---|---|---|---|"]
    for parameter, row, unit, scale in MISMATCH:
        found = {}
        for entry in (entry for entry in rows if entry["row"] == row):
            match = SAMPLES.match(entry["where"])
            if not match:
                raise MeasureError(f"{row}: cannot read where '{entry['where']}'")
            try:
                value = float(entry["value"])
            except ValueError:
                raise MeasureError(f"{row}: value '{entry['value']}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{row}: value is not finite")
            found.setdefault((match["corner"], match["count"]), []).append(value)
        if not found:
            raise MeasureError(f"values.csv has no row {row}")
        for (corner, count), values in found.items():
            if len(values) != 2:
                raise MeasureError(f"{row} at {corner}: {len(values)} values, expected a pair")
            low, high = sorted(values)
            lines.append(f"| {parameter} | {corner} | {_text(low, scale)} | {_text(high, scale)} | {unit} | {count} |")
    return lines


def headroom(spec, corner="slow_cold"):
    """Each gain stage's input, tail and output levels at CORNER, from the model's block simulations."""
    folder = Path(spec) / "model" / corner
    try:
        parameters = json.loads((folder / "parameters.json").read_text())
        header = (folder / "header.spice").read_text()
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"{folder}: {error}") from None
    supply = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
    if not supply:
        raise MeasureError(f"{folder}: no supply in the header")
    vdd = float(supply[1])
    lines = [f"| Stage | Input common mode | Tail node | Output common mode | Load Vgs | Input Vgs |",
             "|---|---|---|---|---|---|"]
    for stage in ("gain16", "gain8", "fine"):
        try:
            levels = [float(parameters[stage][name]) for name in ("input_cm_v", "tail_v", "output_cm_v")]
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{folder}: {stage} has no levels") from None
        entry, tail, output = levels
        lines.append(f"| {stage} | {entry:.2f} V | {tail:.2f} V | {output:.2f} V | {vdd - output:.2f} V | "
                     f"{entry - tail:.2f} V |")
    return vdd, lines


def drawn_text(config="signoff/pga.toml"):
    cells = drawn_cells(config)
    if not cells:
        raise MeasureError(f"{config}: no drawn cell")
    return cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + " and " + cells[-1]


def table(out_folder, revision):
    spec = Path(out_folder) / "spec"
    values = spec / "values.csv"
    if not values.is_file():
        raise MeasureError(f"{values}: no such file")
    with open(values, newline="") as handle:
        rows = list(csv.DictReader(handle))
    runs = collect(spec)
    vdd, levels = headroom(spec)
    return "\n".join([
        BEGIN,
        "",
        f"Made by `signoff run signoff/pga.toml` at revision {revision}, at the corners tt, slow_cold, slow_hot "
        f"and fast_hot. Transistor figures are from the whole chain with {drawn_text()} extracted and every "
        "other block from its schematic; model figures are from the model fed by block simulations in the "
        "same run.",
        "",
        *characteristics(runs),
        "",
        f"Under mismatch (transistors, drawn blocks extracted), the gain rows at {SMALL_SIGNAL}:",
        "",
        *mismatch(rows),
        "",
        f"Levels of the gain stages at slow_cold ({vdd:g} V, -40 C), every bit high, from the model's block "
        "simulations in the same run:",
        "",
        *levels,
        "",
        END,
    ])


def update(datasheet, text):
    content = Path(datasheet).read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1:
        raise MeasureError(f"{datasheet}: needs exactly one characteristics block")
    start, stop = content.index(BEGIN), content.index(END) + len(END)
    Path(datasheet).write_text(content[:start] + text + content[stop:])


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m pga.datasheet SIGNOFF_OUT_FOLDER REVISION DATASHEET", file=sys.stderr)
        return 2
    try:
        update(argv[3], table(argv[1], argv[2]))
    except (MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
