import math
import os
import sys
from pathlib import Path

import numpy as np

from pga import measure
from pga.measure import MeasureError

CODES = 32
P1DB_STEPS = 14
P1DB_LEVEL_V = 0.5


# READING

def sweeps(path, vectors, count, complex_values=True):
    """Appended runs of one wrdata file, cut apart where the scale starts again."""
    scale, columns = measure.read_wrdata(path, vectors, complex_values)
    starts = [0] + [i for i in range(1, scale.size) if scale[i] <= scale[i - 1]]
    if len(starts) != count:
        raise MeasureError(f"{Path(path).name}: {len(starts)} runs, expected {count}")
    ends = starts[1:] + [scale.size]
    return [(scale[a:b], [column[a:b] for column in columns]) for a, b in zip(starts, ends)]


def ratio(out, into):
    if np.any(np.abs(into) == 0):
        raise MeasureError("zero input in an AC sweep")
    return out / into


def db(value):
    return 20 * np.log10(np.abs(value))


# BENCHES

def gain(folder):
    scale, (out, into) = measure.read_wrdata(folder / "gain_codes.txt", 2, complex_values=True)
    if scale.size != CODES:
        raise MeasureError(f"{scale.size} codes, expected {CODES}")
    gains = [float(value) for value in db(ratio(out, into))]
    figures = {f"gain_code{code:02d}_db": value for code, value in enumerate(gains)}
    figures.update(measure.gain_steps(gains))
    return figures


def bandwidth(folder):
    freq, (out, into) = measure.read_wrdata(folder / "bandwidth.txt", 2, complex_values=True)
    return {"bw_hz": measure.bandwidth(freq, db(ratio(out, into)), ref_freq=1e6)}


OFFSET_SIGNS = ("positive", "negative")
LOOP_CODES = (0, 15, 16, 31)


def hp(folder):
    # runs at +20 mV and then -20 mV of input offset, 32 codes each
    corners, peaks = [], []
    for freq, (out, into) in sweeps(folder / "hp_codes.txt", 2, len(OFFSET_SIGNS) * CODES):
        gain_db = db(ratio(out, into))
        corners.append(measure.highpass_corner(freq, gain_db, ref_freq=10e6))
        peaks.append(measure.peaking_db(freq, gain_db, ref_freq=10e6))
    corners = np.reshape(corners, (len(OFFSET_SIGNS), CODES))
    peaks = np.reshape(peaks, (len(OFFSET_SIGNS), CODES))
    figures = {
        "hp_corner_hz": float(np.max(corners)),
        "hp_corner_code": float(np.argmax(np.max(corners, axis=0))),
        "hp_corner_code0_hz": float(np.max(corners[:, 0])),
        "peaking_db": float(np.max(peaks)),
    }
    for sign, row_corners, row_peaks in zip(OFFSET_SIGNS, corners, peaks):
        figures[f"hp_corner_{sign}_hz"] = float(np.max(row_corners))
        figures[f"peaking_{sign}_db"] = float(np.max(row_peaks))
    return figures


def stability(folder):
    # runs at +20 mV and then -20 mV of input offset, codes 0, 15, 16 and 31 each
    runs = sweeps(folder / "loop_gain.txt", 2, len(OFFSET_SIGNS) * len(LOOP_CODES))
    figures = {}
    margins = {code: [] for code in LOOP_CODES}
    loop_gains = {code: [] for code in LOOP_CODES}
    for number, (freq, (returned, injected)) in enumerate(runs):
        sign = OFFSET_SIGNS[number // len(LOOP_CODES)]
        code = LOOP_CODES[number % len(LOOP_CODES)]
        loop_gain = -ratio(returned, injected)
        margin = measure.phase_margin(freq, loop_gain)
        figures[f"phase_margin_code{code}_{sign}_deg"] = margin
        margins[code].append(margin)
        loop_gains[code].append(float(np.real(loop_gain[0])))
    for code in LOOP_CODES:
        figures[f"phase_margin_code{code}_deg"] = min(margins[code])
        figures[f"dc_loop_gain_code{code}"] = min(loop_gains[code])
    figures["phase_margin_deg"] = min(min(values) for values in margins.values())
    return figures


def p1db(folder):
    inputs, outputs, means, distortion = [], [], [], []
    for time, (vout, vin) in sweeps(folder / "p1db_runs.txt", 2, P1DB_STEPS, complex_values=False):
        amplitude_out, mean_out = measure.tone_amplitude(time, vout, 10e6, 8)
        amplitude_in, _ = measure.tone_amplitude(time, vin, 10e6, 8)
        inputs.append(amplitude_in)
        outputs.append(amplitude_out)
        means.append(mean_out)
        distortion.append(measure.harmonic_dbc(time, vout, 10e6, 8, harmonic=3))
    shifts = [mean - means[0] for mean in means]

    # HD3 is read on the rising part of the output curve, short of any clipped step
    # whose output no longer grows.
    rising = 1
    while rising < len(outputs) and outputs[rising] > outputs[rising - 1]:
        rising += 1
    return {
        "op1db_v": measure.compression_point(inputs, outputs, drop_db=1.0),
        "gain_expansion_db": measure.gain_expansion(inputs, outputs, drop_db=1.0),
        "gain_expansion_half_volt_db": measure.gain_expansion(inputs, outputs, drop_db=1.0, up_to=P1DB_LEVEL_V),
        "hd3_dbc": measure.at_amplitude(outputs[:rising], distortion[:rising], P1DB_LEVEL_V),
        "offset_shift_v": measure.worst(shifts),
    }


def offset(folder):
    residuals, drifts = [], []
    for time, (vout,) in sweeps(folder / "offset_runs.txt", 1, 2, complex_values=False):
        last = measure.settled_mean(time, vout, time[-1] - 5e-6)
        window = time <= time[-1] - 5e-6
        earlier = measure.settled_mean(time[window], vout[window], time[-1] - 10e-6)
        residuals.append(last)
        drifts.append(last - earlier)
    return {
        "offset_positive_v": residuals[0],
        "offset_negative_v": residuals[1],
        "offset_v": measure.worst(residuals),
        "offset_drift_v": measure.worst(drifts),
    }


FOLLOWER_BAND = 0.1
FOLLOWER_DRIFT = 0.02


def _settled_after(time, current, final, start, stop):
    """Time from `start` until the current stays within FOLLOWER_BAND of `final` up to `stop`."""
    window = (time >= start) & (time <= stop)
    times, values = time[window], current[window]
    if times.size < 2:
        raise MeasureError("no follower samples between the supply ramp and the end of the window")
    outside = np.nonzero(np.abs(values - final) > FOLLOWER_BAND * abs(final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError("a follower ends outside 10% of its final current")
    # crossing into the band between the last sample outside it and the next one
    edge = final + np.sign(values[last] - final) * FOLLOWER_BAND * abs(final)
    step = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + step * (times[last + 1] - times[last]) - start)


def _powered(time, supply):
    return measure.first_reach(time, supply, supply[-1] - 1e-3)


def function(folder):
    runs = sweeps(folder / "function.txt", 6, 2, complex_values=False)
    figures = {}

    # power-up at code 0, then code 31 under the tone
    time, (vout, current_p, current_n, pin, supply, trim_drive) = runs[0]
    powered = _powered(time, supply)
    change = measure.first_reach(time, pin, 0.5 * pin[-1])
    before = (time >= change - 10e-6) & (time <= change)
    after = (time >= change + 30e-6) & (time <= change + 40e-6)
    amplitude_0, _ = measure.tone_amplitude(time[before], vout[before], 1e6, 8)
    amplitude_31, _ = measure.tone_amplitude(time[after], vout[after], 1e6, 8)
    figures["tran_gain_db"] = 20 * math.log10(amplitude_31 / amplitude_0)
    figures["amplitude_code0_v"] = amplitude_0
    figures["amplitude_code31_v"] = amplitude_31
    # The code-0 currents are judged against their mean over the last 10 us
    # before the code change, which is refused while they still drift.
    starts = []
    for current in (current_p, current_n):
        window_time, window_current = time[before], current[before]
        final = measure.settled_mean(window_time, window_current, window_time[0])
        early = window_time <= window_time[0] + 2e-6
        late = window_time >= window_time[-1] - 2e-6
        drift = (measure.settled_mean(window_time[late], window_current[late], window_time[late][0])
                 - measure.settled_mean(window_time[early], window_current[early], window_time[0]))
        if abs(drift) > FOLLOWER_DRIFT * abs(final):
            raise MeasureError("a follower is still moving at the code change")
        starts.append(_settled_after(time, current, final, powered, change))
    figures["follower_start_code0_s"] = max(starts)
    drives = [float(np.interp(powered + 1e-6, time, trim_drive))]

    # power-up at code 31
    time, (vout, current_p, current_n, pin, supply, trim_drive) = runs[1]
    powered = _powered(time, supply)
    ending = time >= time[-1] - 5e-6
    starts = []
    for current in (current_p, current_n):
        final = measure.settled_mean(time[ending], current[ending], time[ending][0])
        starts.append(_settled_after(time, current, final, powered, time[-1]))
    figures["follower_start_code31_s"] = max(starts)
    drives.append(float(np.interp(powered + 1e-6, time, trim_drive)))

    figures["follower_start_s"] = max(figures["follower_start_code0_s"], figures["follower_start_code31_s"])
    figures["trim_drive_start_code0_v"] = drives[0]
    figures["trim_drive_start_code31_v"] = drives[1]
    figures["trim_drive_start_v"] = measure.worst(drives)
    figures["cpu_s"] = analysis_seconds(folder / "run.log", 2)
    return figures


# AGC

AGC_MERGE_S = 5e-9


def agc_rest(time, vout, starts, change_times, settled):
    """The windows that open once the loop has settled, the output's peak over the last two of
    them, and the code changes from the settling on."""
    complete = [start for start in starts if start >= settled]
    if len(complete) < 3:
        raise MeasureError("fewer than two whole windows after the loop settled")
    return complete, {
        "settled_peak_v": measure.peak(time, vout, complete[-3], complete[-1]),
        "code_changes_settled": float(sum(1 for moment in change_times if moment >= settled)),
    }


def agc(folder):
    time, (vout, code4, code3, code2, code1, code0, enable, clear, hit_high, hit_low, supply, logic_supply,
           detector_supply) = measure.read_wrdata(folder / "agc.txt", 13)
    level = 0.5 * float(np.max(enable))
    enabled = measure.first_reach(time, enable, level)
    codes = measure.code_waveform(time, [code4, code3, code2, code1, code0], level)
    changes = [change for change in measure.code_changes(time, codes, AGC_MERGE_S) if change[0] > enabled]
    starts = [start for start in measure.rising_edges(time, clear, level) if start > enabled]
    change_times = [moment for moment, _ in changes]
    settled = measure.first_quiet_window(starts, change_times, enabled)
    complete, figures = agc_rest(time, vout, starts, change_times, settled)
    return {
        **figures,
        "code_changes": float(len(changes)),
        "settle_time_s": settled - enabled,
        "final_code": float(codes[-1]),
        "idd_a": -measure.settled_mean(time, supply, complete[-2]),
        "iddd_a": -measure.settled_mean(time, logic_supply, complete[-2]),
        "detector_idd_a": measure.settled_mean(time, detector_supply, complete[-2]),
        "cpu_s": analysis_seconds(folder / "run.log", 1),
    }


def analysis_seconds(path, analyses):
    """The CPU time of the run's analyses, from the lines that ngspice's 'rusage time' prints."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    prefix = "Total analysis time (seconds) ="
    values = [line[len(prefix):].strip() for line in text.splitlines() if line.startswith(prefix)]
    if len(values) != analyses:
        raise MeasureError(f"{Path(path).name} has {len(values)} analysis times, expected {analyses}")
    try:
        return sum(float(value) for value in values)
    except ValueError:
        raise MeasureError(f"{Path(path).name} has an analysis time that is not a number") from None


BENCHES = {
    "gain": gain,
    "bandwidth": bandwidth,
    "hp": hp,
    "stability": stability,
    "p1db": p1db,
    "offset": offset,
    "function": function,
    "agc": agc,
}


def run(argv, benches, program):
    """Print the figures of the bench that argv names, read from $SIGNOFF_DIR."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m pga.{program} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = benches[argv[1]](folder)
    except MeasureError as error:
        print(f"{program} {argv[1]}: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, f"{program} {argv[1]}")


def print_figures(figures, source):
    """Print each figure as 'name = value'; a figure that is not a number fails."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{source}: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return run(argv, BENCHES, "post")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
