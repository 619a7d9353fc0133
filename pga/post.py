import math
import os
import sys
from pathlib import Path

import numpy as np

from pga import measure
from pga.measure import MeasureError

CODES = 32
P1DB_STEPS = 15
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


def hp(folder):
    corners, peaks = [], []
    for freq, (out, into) in sweeps(folder / "hp_codes.txt", 2, CODES):
        gain_db = db(ratio(out, into))
        corners.append(measure.highpass_corner(freq, gain_db, ref_freq=10e6))
        peaks.append(measure.peaking_db(freq, gain_db, ref_freq=10e6))
    return {
        "hp_corner_hz": max(corners),
        "hp_corner_code": float(int(np.argmax(corners))),
        "hp_corner_code0_hz": corners[0],
        "peaking_db": max(peaks),
    }


def stability(folder):
    figures = {}
    margins = []
    for code, (freq, (returned, injected)) in zip((0, 31), sweeps(folder / "loop_gain.txt", 2, 2)):
        loop_gain = -ratio(returned, injected)
        margin = measure.phase_margin(freq, loop_gain)
        margins.append(margin)
        figures[f"phase_margin_code{code}_deg"] = margin
        figures[f"dc_loop_gain_code{code}"] = float(np.real(loop_gain[0]))
    figures["phase_margin_deg"] = min(margins)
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


def function(folder):
    time, (vout, current_p, current_n, pin) = measure.read_wrdata(folder / "function.txt", 4)

    # The code change is read off the gain pin, so the deck alone sets the timing.
    change = measure.first_reach(time, pin, 0.5 * pin[-1])
    before = (time >= change - 10e-6) & (time <= change)
    after = (time >= change + 30e-6) & (time <= change + 40e-6)
    amplitude_0, _ = measure.tone_amplitude(time[before], vout[before], 1e6, 8)
    amplitude_31, _ = measure.tone_amplitude(time[after], vout[after], 1e6, 8)
    # Both followers against their currents at the end of the run, where code 31
    # has settled; the first crossing is kept, because the code change kicks them.
    ending = time >= time[-1] - 5e-6
    starts = [
        measure.first_reach(time, current, 0.9 * measure.settled_mean(time[ending], current[ending], time[ending][0]))
        for current in (current_p, current_n)
    ]
    return {
        "tran_gain_db": 20 * math.log10(amplitude_31 / amplitude_0),
        "amplitude_code0_v": amplitude_0,
        "amplitude_code31_v": amplitude_31,
        "follower_start_s": max(starts),
    }


BENCHES = {
    "gain": gain,
    "bandwidth": bandwidth,
    "hp": hp,
    "stability": stability,
    "p1db": p1db,
    "offset": offset,
    "function": function,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m pga.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"post {argv[1]}: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
