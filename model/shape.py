import math
import sys

from model.gain import unit_gain

LOG_E = math.log10(math.e)


def codes_db(k, movable, codes):
    """Gain in dB of a stage of ideal units (beta 1) at each of its codes."""
    return [20 * math.log10(unit_gain(1.0, k, code * movable / (codes - 1) - movable / 2)) for code in range(codes)]


def shape(k, movable, codes):
    """Range, largest distance of a code's gain from the straight line, and least and greatest step."""
    gains = codes_db(k, movable, codes)
    line = [gains[0] + (gains[-1] - gains[0]) * code / (codes - 1) for code in range(codes)]
    steps = [b - a for a, b in zip(gains, gains[1:])]
    return {
        "range_db": gains[-1] - gains[0],
        "shape_error_db": max((g - s for g, s in zip(gains, line)), key=abs),
        "step_min_db": min(steps),
        "step_max_db": max(steps),
    }


def single_stage_k(range_db, movable):
    """k of one stage whose ends lie RANGE_DB apart: ((k + M/2)/(k - M/2))^2 = 10^(range/20)."""
    ratio = 10 ** (range_db / 40)
    return movable / 2 * (ratio + 1) / (ratio - 1)


CASES = (
    # name, k, movable units, codes
    ("one stage over 15 dB, binary 1, 2, 4, 8 units", single_stage_k(15, 15), 15, 16),
    ("fine stage as drawn, 27 : 2, 4, 8 half units", 27 + 7, 14, 8),
)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m model.shape", file=sys.stderr)
        return 2
    print("| Stage | k | Range (dB) | Shape error (dB) | Least step (dB) | Greatest step (dB) |")
    print("|---|---|---|---|---|---|")
    for name, k, movable, codes in CASES:
        result = shape(k, movable, codes)
        print(f"| {name} | {k:.2f} | {result['range_db']:.2f} | {result['shape_error_db']:.3f} | "
              f"{result['step_min_db']:.3f} | {result['step_max_db']:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
