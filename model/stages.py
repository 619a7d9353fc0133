from dataclasses import dataclass


@dataclass(frozen=True)
class Stage:
    """A gain stage as the top level wires it: its bit pins and the code bit on each."""

    cell: str
    short: str
    pins: tuple        # the cell's bit ports, in port order
    bits: tuple        # the code bit that drives each of them
    tails: dict        # tail net -> group
    load_gates: dict   # load gate net -> group
    bias: str          # the bias block's output that feeds it


FIXED = "fixed"

STAGES = (
    Stage("pga_gain16", "gain16", ("g",), (4,), {"csf": FIXED, "csg": "g"}, {"vdd": FIXED, "lgg": "g"}, "ib_g16"),
    Stage("pga_gain8", "gain8", ("g",), (3,), {"csf": FIXED, "csg": "g"}, {"vdd": FIXED, "lgg": "g"}, "ib_g8"),
    Stage("pga_fine", "fine", ("g2", "g1", "g0"), (2, 1, 0),
          {"csf": FIXED, "csg2": "g2", "csg1": "g1", "csg0": "g0"},
          {"vdd": FIXED, "lgg2": "g2", "lgg1": "g1", "lgg0": "g0"}, "ib_fine"),
)


def high_groups(stage, code):
    """The groups of STAGE whose units are inputs at CODE (the fixed units always are)."""
    return {FIXED} | {pin for pin, bit in zip(stage.pins, stage.bits) if (code >> bit) & 1}
