import json
import math
import sys
from pathlib import Path

from model.errors import ModelError

CODES = 32


def read_gains(path):
    """The 32 code gains in dB that the model testbench writes as 'code gain' lines."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    try:
        pairs = [(int(code), float(gain)) for code, gain in lines]
    except ValueError:
        raise ModelError(f"{path}: a line is not 'code gain'") from None
    if [code for code, _ in pairs] != list(range(CODES)):
        raise ModelError(f"{path}: codes are not 0 to {CODES - 1} in order")
    if not all(math.isfinite(gain) for _, gain in pairs):
        raise ModelError(f"{path}: a gain is not finite")
    return [round(gain, 4) for _, gain in pairs]


def main(argv):
    if len(argv) < 5 or len(argv) % 2 == 0:
        print("usage: python3 -m model.gains OUTPUT REVISION CORNER FOLDER [CORNER FOLDER ...]", file=sys.stderr)
        return 2
    output, revision, pairs = argv[1], argv[2], argv[3:]
    try:
        corners = {corner: read_gains(Path(folder) / "model_gains.txt") for corner, folder in zip(pairs[::2], pairs[1::2])}
    except ModelError as error:
        print(f"gains: {error}", file=sys.stderr)
        return 1
    table = {
        "generated_by": f"make agc-gains at revision {revision}: the model's gain of each code, "
                        "from the model testbench of signoff/pga.toml at each corner",
        "corners": corners,
    }
    Path(output).write_text(json.dumps(table, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
