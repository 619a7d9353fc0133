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


def envelope_settle(time, signal, start, stop, band_db, period):
    """Time from `start` until the tone's peaks stay within `band_db` of their final value.

    The final value is the mean of the largest magnitude in each of the last five periods
    before `stop`. The envelope has settled once no sample rises above the band and no whole
    period after `start` stays below it, as a peak detector with a hit latch sees it.
    Returns the time and the final value.
    """
    times, values = measure._waveform(time, signal)
    begin, end = measure._scalar(start, "start"), measure._scalar(stop, "stop")
    band, cycle = measure._scalar(band_db, "band_db"), measure._scalar(period, "period")
    if band <= 0 or cycle <= 0:
        raise MeasureError("band_db and period must be positive")
    if not times[0] <= begin < end - 5 * cycle or end > times[-1]:
        raise MeasureError(f"{begin:g} to {end:g} s does not hold five periods inside the record")
    final = float(np.mean([measure.peak(times, values, end - (k + 1) * cycle, end - k * cycle) for k in range(5)]))
    high, low = final * 10 ** (band / 20), final * 10 ** (-band / 20)

    after = (times >= begin) & (times <= end)
    over = times[after][np.abs(values[after]) > high]
    settled = float(over[-1]) if over.size else begin
    opening = begin
    while opening + cycle <= end:
        if measure.peak(times, values, opening, opening + cycle) < low:
            settled = max(settled, opening + cycle)
        opening += cycle
    return settled - begin, final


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


AGC_STEP_RUNS = 6
AGC_BANDS_DB = (0.25, 0.5)


def agc_steps(folder):
    figures = {}
    settles = {band: [] for band in AGC_BANDS_DB}
    for time, (vout, *pins) in post.sweeps(folder / "agc_steps.txt", 6, AGC_STEP_RUNS, complex_values=False):
        codes = gain_codes(pins)
        # the first change is the pins rising with the supply
        changes = [moment for moment, _ in measure.code_changes(time, codes, post.AGC_MERGE_S)][1:]
        if len(changes) != 2:
            raise MeasureError(f"{len(changes)} code steps in a run, expected 2")
        stops = [changes[1], float(time[-1])]
        for start, stop in zip(changes, stops):
            before = int(codes[np.searchsorted(time, start) - 1])
            after = int(codes[np.searchsorted(time, stop) - 1])
            name = f"agc_step_{before:02d}_{after:02d}"
            for band in AGC_BANDS_DB:
                settle, final = envelope_settle(time, vout, start, stop, band, 1e-6)
                figures[f"{name}_settle_{int(band * 100):03d}_s"] = settle
                settles[band].append(settle)
            figures[f"{name}_peak_v"] = final
    for band in AGC_BANDS_DB:
        figures[f"agc_settle_{int(band * 100):03d}_max_s"] = max(settles[band])
    return figures


def envelope_steps(time, envelope, after):
    """Times after `after` at which the input envelope moves to a new level."""
    times, values = measure._waveform(time, envelope)
    moving = np.nonzero(np.abs(np.diff(values)) > 1e-6)[0]
    steps = []
    for index in moving:
        moment = float(times[index])
        if moment > after and (not steps or moment - steps[-1] > 100e-9):
            steps.append(moment)
    return steps


def agc_long(folder):
    time, (vout, *bits, enable, clear, envelope) = measure.read_wrdata(folder / "agc_long.txt", 9)
    level = 0.5 * float(np.max(enable))
    codes = measure.code_waveform(time, bits, level)
    changes = [moment for moment, _ in measure.code_changes(time, codes, post.AGC_MERGE_S)]
    starts = list(measure.rising_edges(time, clear, level))
    enabled = list(measure.rising_edges(time, enable, level))
    disabled = list(measure.rising_edges(time, -enable, -level))
    if not enabled:
        raise MeasureError("AGC_EN never rises")
    events = sorted([(moment, "enable") for moment in enabled] + [(moment, "disable") for moment in disabled]
                    + [(moment, "level") for moment in envelope_steps(time, envelope, enabled[0])])

    figures = {}
    settled = enabled[0]
    for number, (moment, kind) in enumerate(events, start=1):
        name = f"event{number}_{kind}"
        figures[f"{name}_at_s"] = moment
        if kind == "disable":
            figures[f"{name}_code"] = float(codes[np.searchsorted(time, moment + 1e-6)])
            continue
        settled = measure.first_quiet_window(starts, changes, moment)
        figures[f"{name}_settle_s"] = settled - moment
        figures[f"{name}_code"] = float(codes[np.searchsorted(time, settled)])
    figures.update(post.agc_rest(time, vout, starts, changes, settled)[1])
    figures["final_code"] = float(codes[-1])
    return figures


BENCHES = {"steps": steps, "tone": tone, "soa": soa, "agc_steps": agc_steps, "agc_long": agc_long}


def main(argv):
    return post.run(argv, BENCHES, "runs")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
