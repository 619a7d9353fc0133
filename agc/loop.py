import json
import math
from dataclasses import dataclass
from pathlib import Path

# DETECTOR THRESHOLDS
VLO = 0.25                  # V, output peak, differential
VHI = 0.40
LEVEL_ERROR_DB = 1.5
RATIO_ERROR_DB = 0.5

# LOGIC
CLOCK_PERIOD = 50e-9
W = 64
B = 32
SYNC_CYCLES = 2
SETTLE_BUDGET = 100e-6

# CHAIN SETTLING AFTER A CODE CHANGE
# Upper bounds from the code-step record at slow_cold and fast_hot. Single-code steps
# stay inside 0.5 dB of their final peak and reach 0.25 dB within 0.26 us: 0.5 dB of a
# 0.3 V peak, halving in 0.26 us. Steps of 4 codes or more stay inside 0.5 dB and reach
# 0.25 dB after up to 4.25 us: 0.5 dB of a 0.19 V peak, halving in 4.25 us.
KICK = 0.018                # V, added to the output peak
KICK_TAU = 0.37e-6
COARSE_KICK = 0.011
COARSE_KICK_TAU = 6.1e-6
COARSE_CODES = 4
GAIN_DELAY = 0.3e-6

# The clear and the hits reach the logic's pins two clocks after the latch, a
# synchroniser's worth, which is as much as the window's stale cycles absorb.
DETECTOR_DELAY_CYCLES = 2

CODES = 32
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
GAINS_FILE = Path(__file__).with_name("gains.json")


def db(ratio):
    return 20.0 * math.log10(ratio)


def undb(value_db):
    return 10.0 ** (value_db / 20.0)


# GAIN TABLES

def load_gains(path=GAINS_FILE):
    """The gain in dB of each code at each corner, checked for shape and order."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict):
        raise ValueError(f"{path}: no 'corners' table")
    tables = {}
    for corner in CORNERS:
        gains = data["corners"].get(corner)
        if not isinstance(gains, list) or len(gains) != CODES:
            raise ValueError(f"{path}: corner {corner} needs {CODES} gains")
        if not all(isinstance(g, (int, float)) and not isinstance(g, bool) and math.isfinite(g)
                   for g in gains):
            raise ValueError(f"{path}: corner {corner} has a gain that is not a number")
        if any(b <= a for a, b in zip(gains, gains[1:])):
            raise ValueError(f"{path}: gains of corner {corner} do not rise with the code")
        tables[corner] = [float(g) for g in gains]
    return tables


def uniform_gains(step_db, first_db=0.0):
    return [first_db + code * step_db for code in range(CODES)]


# THRESHOLDS

@dataclass(frozen=True)
class Thresholds:
    vlo: float
    vhi: float

    def contains(self, peak):
        return self.vlo <= peak < self.vhi


def thresholds(level_db=0.0, narrow_db=0.0, narrowed="vhi"):
    """Both thresholds moved by LEVEL_DB, and their ratio cut by NARROW_DB at the named one."""
    scale = undb(level_db)
    vlo, vhi = VLO * scale, VHI * scale
    if narrowed == "vhi":
        vhi /= undb(narrow_db)
    elif narrowed == "vlo":
        vlo *= undb(narrow_db)
    else:
        raise ValueError(f"narrowed must be 'vhi' or 'vlo', not {narrowed!r}")
    return Thresholds(vlo, vhi)


def threshold_cases():
    """Nominal thresholds and the four worst: level high or low, ratio narrow at either end."""
    cases = {"nominal": thresholds()}
    for level_db in (LEVEL_ERROR_DB, -LEVEL_ERROR_DB):
        for narrowed in ("vhi", "vlo"):
            name = f"level{level_db:+.1f}dB_{narrowed}{'-' if narrowed == 'vhi' else '+'}{RATIO_ERROR_DB}dB"
            cases[name] = thresholds(level_db, RATIO_ERROR_DB, narrowed)
    return cases


# SIGNAL

def tone_peak(amplitude, frequency, phase, t0, t1, offset=0.0):
    """Largest |amplitude sin(2 pi f t + phase) + offset| over t0 <= t <= t1."""
    if t1 < t0:
        raise ValueError("interval ends before it starts")
    a = abs(amplitude)
    theta0 = 2.0 * math.pi * frequency * t0 + phase
    theta1 = 2.0 * math.pi * frequency * t1 + phase
    values = [a * math.sin(theta0) + offset, a * math.sin(theta1) + offset]

    # crests inside the interval
    for crest, sign in ((0.5 * math.pi, 1.0), (1.5 * math.pi, -1.0)):
        k = math.ceil((theta0 - crest) / (2.0 * math.pi))
        if crest + 2.0 * math.pi * k <= theta1:
            values.append(sign * a + offset)
    return max(abs(v) for v in values)


class Source:
    """A tone whose amplitude (differential peak at the PGA input) steps at given times."""

    def __init__(self, amplitude, frequency=1e6, phase=0.0):
        self.frequency = frequency
        self.phase = phase
        self.steps = [(-math.inf, amplitude)]

    def step(self, time, amplitude):
        self.steps.append((time, amplitude))

    def amplitude(self, time):
        value = self.steps[0][1]
        for start, amplitude in self.steps:
            if start <= time:
                value = amplitude
        return value

    def change_times(self, t0, t1):
        return [start for start, _ in self.steps if t0 < start < t1]


# CHAIN

class Chain:
    """The PGA seen from its output: a gain per code, reached GAIN_DELAY after the change,
    and a kick of the output peak that decays with KICK_TAU, or with COARSE_KICK_TAU after
    a step of COARSE_CODES or more."""

    def __init__(self, gains, source, kick=KICK, kick_tau=KICK_TAU, gain_delay=GAIN_DELAY,
                 coarse_kick=COARSE_KICK, coarse_kick_tau=COARSE_KICK_TAU):
        self.gains = gains
        self.source = source
        self.kick = kick
        self.kick_tau = kick_tau
        self.coarse_kick = coarse_kick
        self.coarse_kick_tau = coarse_kick_tau
        self.gain_delay = gain_delay
        self.changes = []           # (time, code)

    def set_code(self, time, code):
        if not self.changes or self.changes[-1][1] != code:
            self.changes.append((time, code))

    def gain_db(self, time):
        gain = None
        for start, code in self.changes:
            if start + self.gain_delay <= time or gain is None:
                gain = self.gains[code]
        if gain is None:
            raise ValueError("chain has no code yet")
        return gain

    def offset(self, time):
        total = 0.0
        for (_, before), (start, code) in zip(self.changes, self.changes[1:]):
            if abs(code - before) >= COARSE_CODES:
                kick, tau = self.coarse_kick, self.coarse_kick_tau
            else:
                kick, tau = self.kick, self.kick_tau
            age = time - start
            if 0.0 <= age < 20.0 * tau:
                total += kick * math.exp(-age / tau)
        return total

    def peak(self, t0, t1):
        """Output peak over t0 to t1, split where the gain or the input steps."""
        cuts = {t0, t1}
        cuts.update(s + self.gain_delay for s, _ in self.changes if t0 < s + self.gain_delay < t1)
        cuts.update(self.source.change_times(t0, t1))
        cuts = sorted(cuts)
        offset = self.offset(t0)
        peak = 0.0
        for start, end in zip(cuts, cuts[1:]):
            middle = 0.5 * (start + end)
            amplitude = self.source.amplitude(middle) * undb(self.gain_db(middle))
            peak = max(peak, tone_peak(amplitude, self.source.frequency, self.source.phase,
                                       start, end, offset))
        return peak


# DETECTOR

class Detector:
    """Hit latches set by the output peak between clock edges and cleared while CLR is high.
    step() takes one clock period and returns HI and LO as the logic samples them at its end."""

    def __init__(self, limits, delay_cycles=DETECTOR_DELAY_CYCLES):
        self.limits = limits
        self.hi = False
        self.lo = False
        self.pending = [(False, False)] * delay_cycles

    def step(self, peak, clear):
        if clear:
            self.hi = self.lo = False
        else:
            self.hi = self.hi or peak >= self.limits.vhi
            self.lo = self.lo or peak >= self.limits.vlo
        self.pending.append((self.hi, self.lo))
        return self.pending.pop(0)


# MEASUREMENTS

def settle_time(changes, start):
    """Time from START to the last code change after it, 0 when there is none."""
    after = [time for time, _ in changes if time >= start]
    return max(after) - start if after else 0.0


def changes_between(changes, t0, t1):
    return sum(1 for time, _ in changes if t0 <= time < t1)


def agc_step_ok(old, new):
    """A code change that the loop may make: one up, one or four down, or down to 0."""
    return new - old in (1, -1, -4) or (new == 0 and 0 < old < 4)


def final_peak(peaks, cycles):
    """Largest per-cycle output peak over the last CYCLES entries."""
    if cycles <= 0 or len(peaks) < cycles:
        raise ValueError(f"need {cycles} cycles of peaks, have {len(peaks)}")
    return max(peaks[-cycles:])


def input_for_output(gains, code, output):
    """Input amplitude that gives OUTPUT at CODE."""
    return output / undb(gains[code])


def release_codes(gains, code, amplitude, limits):
    """Number of single-code rises from CODE until AMPLITUDE at the input reaches VLO."""
    for target in range(code, CODES):
        if amplitude * undb(gains[target]) >= limits.vlo:
            return target - code
    return CODES - 1 - code


def release_bound(codes):
    """Latest last change of a release of CODES rises. The window running at the drop may
    have seen LO and the next one raises, then every further rise costs a blanking and a window.
    One more window is allowed because the chain's residual settling at a window's start can
    still lift an output just under VLO over it."""
    if codes <= 0:
        return 0.0
    cycles = 3 * W + (codes - 1) * (B + W) + SYNC_CYCLES + DETECTOR_DELAY_CYCLES + 1
    return cycles * CLOCK_PERIOD
