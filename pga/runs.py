import re
import sys

import numpy as np

from pga import measure, post
from pga.measure import MeasureError

STEP_BAND_V = 1e-3
TONE_STEPS = 5
OXIDE_AND_CHANNEL = ("Vgs", "Vgd", "Vds")
RATING_V = 3.0
SOA_LINE = re.compile(
    r"OSDI\(debug\) (?P<device>\S+): \S+: (?P<quantity>V[a-z]{2})=(?P<value>\S+) has exceeded V[a-z]{2}_max=(?P<limit>\S+)"
)
# The gain-pin inverters of the gain stages and the offset OTA's mode inverter swing rail to
# rail by design, so the full supply stands across their gates.
LOGIC_DEVICE = re.compile(r"\.xm[np]g\d+\.|\.xdcoc\.xm1[12]\.")
WINDOW_LINE = re.compile(r"^@@ window (?P<code>\S+)(?: (?P<window>\S+))?$")


# MEASURES

def band_settle_time(time, signal, start, band, final):
    """Time from `start` until the signal stays within `band` of `final`."""
    times, values = measure._waveform(time, signal)
    begin = measure._scalar(start, "start")
    width = measure._scalar(band, "band")
    target = measure._scalar(final, "final")
    if width <= 0:
        raise MeasureError("band must be positive")
    if not times[0] <= begin < times[-1]:
        raise MeasureError(f"start {begin:g} lies outside the record")
    after = times >= begin
    outside = np.nonzero(np.abs(values[after] - target) > width)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    span = times[after]
    if last == span.size - 1:
        raise MeasureError("the signal ends outside the band")
    return float(span[last + 1] - begin)


def gain_codes(pins):
    """Code on the gain pins (G4 first), each pin high above half of its largest value."""
    if len(pins) != 5:
        raise MeasureError(f"{len(pins)} gain pins, expected 5")
    arrays = [measure._real(pin, "pin", minimum_length=2) for pin in pins]
    high = max(float(np.max(pin)) for pin in arrays)
    if high <= 0:
        raise MeasureError("the gain pins never rise")
    weights = (16, 8, 4, 2, 1)
    return sum(weight * (pin > high / 2) for weight, pin in zip(weights, arrays)).astype(int)


def soa_report(text):
    """Worst value past its rating for each device and quantity that the kit's check reports."""
    worst = {}
    for line in text.splitlines():
        if "has exceeded" not in line:
            continue
        match = SOA_LINE.search(line)
        if not match:
            raise MeasureError(f"unread check line: {line.strip()}")
        key = (match["device"], match["quantity"])
        value, limit = float(match["value"]), float(match["limit"])
        if key not in worst or abs(value) > abs(worst[key][0]):
            worst[key] = (value, limit)
    return worst


# BENCHES

def steps(folder):
    time, (vout, tail16, tail8, tailfine, *pins) = measure.read_wrdata(folder / "steps.txt", 9)
    codes = gain_codes(pins)
    changes = np.nonzero(np.diff(codes) != 0)[0] + 1
    # Pin edges cross half the supply at slightly different times, so a code
    # held for under 1 us is a passing state and not a step.
    edges = [0] + list(changes) + [time.size]
    segments = []
    for begin, end in zip(edges[:-1], edges[1:]):
        if time[end - 1] - time[begin] >= 1e-6:
            segments.append((begin, end))
    if len(segments) < 2:
        raise MeasureError("fewer than two held codes in the record")

    figures = {}
    settles = []
    for (before_begin, before_end), (begin, end) in zip(segments[:-1], segments[1:]):
        code_from, code_to = int(codes[before_begin]), int(codes[begin])
        start = time[begin]
        window = (time >= start) & (time < time[end - 1])
        final = measure.settled_mean(time[window], vout[window], time[end - 1] - 5e-6)
        name = f"step_{code_from:02d}_{code_to:02d}"
        settle = band_settle_time(time[window], vout[window], start, STEP_BAND_V, final)
        figures[f"{name}_settle_s"] = settle
        figures[f"{name}_kick_v"] = float(np.max(np.abs(vout[window] - final)))
        for stage, tail in (("gain16", tail16), ("gain8", tail8), ("fine", tailfine)):
            held = measure.settled_mean(time[before_begin:before_end], tail[before_begin:before_end],
                                        time[before_end - 1] - 5e-6)
            if held <= 0:
                raise MeasureError(f"{stage} tail carries no current before {name}")
            figures[f"{name}_{stage}_tail_min_ratio"] = float(np.min(tail[window]) / held)
        settles.append(settle)
    figures["step_settle_max_s"] = max(settles)
    return figures


def tone(folder):
    outputs, means = [], []
    for time, (vout, _vin) in post.sweeps(folder / "tone_runs.txt", 2, TONE_STEPS, complex_values=False):
        amplitude, mean = measure.tone_amplitude(time, vout, 1e6, 4)
        outputs.append(amplitude)
        means.append(mean)
    figures = {}
    for step, (amplitude, mean) in enumerate(zip(outputs, means), start=1):
        figures[f"tone{step}_output_v"] = amplitude
        figures[f"tone{step}_shift_v"] = mean - means[0]
    figures["tone_output_max_v"] = max(outputs)
    figures["tone_shift_v"] = measure.worst([mean - means[0] for mean in means])
    return figures


def soa_windows(text):
    """The kit check's reports split at the testbench's window markers, each reduced to its worst."""
    reports = {}
    current = None
    for line in text.splitlines():
        marker = WINDOW_LINE.match(line.strip())
        if marker:
            if marker["code"] == "end":
                current = None
                continue
            current = f"{marker['code']}_{marker['window']}"
            if current in reports:
                raise MeasureError(f"window {current} opens twice")
            reports[current] = []
        elif "has exceeded" in line:
            if current is None:
                raise MeasureError(f"check report outside a window: {line.strip()}")
            reports[current].append(line)
    if not reports:
        raise MeasureError("no window markers in the log")
    return {window: soa_report("\n".join(lines)) for window, lines in reports.items()}


def soa(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: missing")
    figures = {}
    for window, worst in soa_windows(log.read_text(errors="replace")).items():
        lines = [f"{device} {quantity} {value:.3f} {limit:g}" for (device, quantity), (value, limit) in sorted(worst.items())]
        (folder / f"soa_{window}.txt").write_text("\n".join(lines) + "\n")
        over = {key: abs(value) for key, (value, _) in worst.items()
                if key[1] in OXIDE_AND_CHANNEL and abs(value) > RATING_V}
        analog = {key: value for key, value in over.items() if not LOGIC_DEVICE.search(key[0])}
        figures[f"soa_{window}_devices"] = float(len({device for device, _ in analog}))
        figures[f"soa_{window}_max_v"] = max(analog.values(), default=0.0)
        figures[f"soa_{window}_logic_devices"] = float(len({device for device, _ in over}) - len({device for device, _ in analog}))
    return figures


BENCHES = {"steps": steps, "tone": tone, "soa": soa}


def main(argv):
    return post.run(argv, BENCHES, "runs")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
