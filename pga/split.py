import re
import sys
from pathlib import Path

RHIGH = re.compile(r"^(?P<name>XR\w*) (?P<a>\S+) (?P<b>\S+) (?P<body>\S+) rhigh (?P<before>.*?)l=(?P<length>[0-9.eE+-]+)(?P<after>.*)$")


def split_rhigh(lines, pieces, least_length):
    """Each rhigh of at least `least_length` metres as `pieces` equal instances in series."""
    if pieces < 1:
        raise ValueError("pieces must be one or more")
    out = []
    for line in lines:
        match = RHIGH.match(line)
        if not match or float(match["length"]) < least_length:
            out.append(line)
            continue
        length = float(match["length"]) / pieces
        nodes = [match["a"]] + [f"{match['name']}_piece{k}" for k in range(1, pieces)] + [match["b"]]
        for k in range(pieces):
            out.append(f"{match['name']}_{k} {nodes[k]} {nodes[k + 1]} {match['body']} rhigh "
                       f"{match['before']}l={length:.6g}{match['after']}")
    return out


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m pga.split NETLIST PIECES OUT", file=sys.stderr)
        return 2
    lines = Path(argv[1]).read_text().splitlines()
    Path(argv[3]).write_text("\n".join(split_rhigh(lines, int(argv[2]), 100e-6)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
