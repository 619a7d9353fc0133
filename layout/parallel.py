import re
import sys
from collections import OrderedDict
from pathlib import Path

JUNCTIONS = ("ad", "pd", "as", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2].lower(), 1.0)


def parse_device(line):
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X"):
        raise NetlistError(f"not a MOS instance: {line.strip()}")
    name, drain, gate, source, body, model = fields[:6]
    parameters = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{name}: parameter {field!r} has no value")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in JUNCTIONS + ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{name}: no {key}")
    if "m" in parameters and value(parameters["m"]) != 1:
        raise NetlistError(f"{name}: already has m = {parameters['m']}")
    return name, drain, gate, source, body, model, parameters


# Every unit of the fine stage's arrays is a device of its own in Magic's
# netlist, about 1300 of them, which makes a whole-chain transient about ten
# times slower than on the schematic. Units on the same nets with the same size
# become one instance with m (the kit scales mismatch by 1/sqrt(m w l), as for
# parallel devices), their junction areas and perimeters are summed onto the
# net that each one faces, and every capacitor stays as extracted.
def merge(lines):
    groups = OrderedDict()
    body_lines = []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in Magic's output")
        if line[:1].upper() == "X" and ("sg13_hv_nmos" in line or "sg13_hv_pmos" in line):
            name, drain, gate, source, body, model, parameters = parse_device(line)
            # source and drain are interchangeable, so the pair is kept in one order
            low, high = sorted((drain, source))
            swapped = (low, high) != (drain, source)
            key = (model, gate, body, low, high, parameters["w"], parameters["l"],
                   tuple((k, v) for k, v in parameters.items() if k not in JUNCTIONS + ("w", "l")))
            if key not in groups:
                groups[key] = {"name": name, "count": 0, "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
                body_lines.append(key)
            group = groups[key]
            group["count"] += 1
            low_area, low_perimeter = ("as", "ps") if swapped else ("ad", "pd")
            high_area, high_perimeter = ("ad", "pd") if swapped else ("as", "ps")
            group["ad"] += value(parameters[low_area])
            group["pd"] += value(parameters[low_perimeter])
            group["as"] += value(parameters[high_area])
            group["ps"] += value(parameters[high_perimeter])
        else:
            body_lines.append(line.rstrip("\n"))

    out = []
    for item in body_lines:
        if isinstance(item, str):
            out.append(item)
            continue
        model, gate, body, low, high, width, length, rest = item
        group = groups[item]
        count = group["count"]
        junctions = " ".join(f"{k}={group[k] / count:.6g}" for k in JUNCTIONS)
        extra = "".join(f" {k}={v}" for k, v in rest)
        out.append(f"{group['name']} {low} {gate} {high} {body} {model} {junctions} w={width} l={length}{extra} m={count}")
    return out


# Magic numbers its devices, so a testbench that probes a device by name (the input followers'
# currents) would find nothing in an extracted cell. A merged device takes the schematic's
# name where exactly one schematic device has its model and nets, and no other merged device
# does.
def schematic_devices(lines):
    """Name -> (model, gate, body, channel nets) of each MOS device of a schematic netlist."""
    devices = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][:1].upper() != "X" or not any(m in line for m in ("sg13_hv_nmos", "sg13_hv_pmos")):
            continue
        if len(fields) < 6:
            raise NetlistError(f"not a MOS instance: {line.strip()}")
        name, drain, gate, source, body, model = (field.lower() if index else field for index, field in enumerate(fields[:6]))
        devices[name] = (model, gate, body, tuple(sorted((drain, source))))
    if not devices:
        raise NetlistError("the schematic holds no MOS device")
    return devices


def rename(merged, devices):
    nets = {}
    for index, line in enumerate(merged):
        fields = line.split()
        if fields and fields[0][:1].upper() == "X" and len(fields) >= 6:
            name, low, gate, high, body, model = (field.lower() for field in fields[:6])
            nets.setdefault((model, gate, body, tuple(sorted((low, high)))), []).append(index)
    matches = {}
    for name, key in devices.items():
        matches.setdefault(key, []).append(name)
    taken = {line.split()[0].lower() for line in merged if line[:1].upper() == "X"}
    out = list(merged)
    for key, indices in nets.items():
        names = matches.get(key, [])
        if len(indices) == 1 and len(names) == 1 and names[0].lower() not in taken:
            fields = out[indices[0]].split(" ", 1)
            out[indices[0]] = f"{names[0]} {fields[1]}"
            taken.add(names[0].lower())
    return out


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python3 layout/parallel.py EXTRACTED MERGED [SCHEMATIC]", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        lines = source.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{source}: no subcircuit")
        merged = merge(lines)
        if len(argv) == 4:
            merged = rename(merged, schematic_devices(Path(argv[3]).read_text().splitlines()))
    except (OSError, NetlistError) as error:
        print(f"parallel: {error}", file=sys.stderr)
        return 1
    header = f"* Generated by layout/parallel.py from {source.name}: parallel units merged with m"
    target.write_text("\n".join([header] + merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
