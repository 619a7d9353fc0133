import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from pga import measure, post  # noqa: E402
from pga.measure import MeasureError  # noqa: E402
from pga.record import collect  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
SIZE = (6.4, 3.6)
DPI = 90


# READING

def corners(spec, bench):
    """The nominal run folders of BENCH, in corner order; none found fails."""
    folder = Path(spec) / bench
    found = [(corner, folder / corner) for corner in CORNERS if (folder / corner).is_dir()]
    if not found:
        raise MeasureError(f"{folder}: no run at any corner")
    return found


def code_gains(folder):
    figures = post.gain(folder)
    return np.array([figures[f"gain_code{code:02d}_db"] for code in range(post.CODES)])


def code_responses(folder):
    """Frequency and the 32 codes' responses at +20 mV of input offset."""
    runs = post.sweeps(folder / "hp_codes.txt", 2, 2 * post.CODES)
    freq = runs[0][0]
    return freq, [post.db(post.ratio(out, into)) for _, (out, into) in runs[: post.CODES]]


def model_gains(folder):
    path = folder / "model_gains.txt"
    if not path.is_file():
        return None
    values = np.loadtxt(path)
    if values.shape != (post.CODES, 2):
        raise MeasureError(f"{path}: expected 32 codes")
    return values[:, 1]


# PLOTS

def gain_frequency(spec, out):
    freq, responses = code_responses(Path(spec) / "hp" / "tt")
    figure, axes = plt.subplots(figsize=SIZE)
    for response in responses:
        axes.semilogx(freq, response, linewidth=0.8, color="tab:blue")
    axes.set(xlabel="Frequency (Hz)", ylabel="Gain (dB)", xlim=(10, 1e9), ylim=(-20, 36),
             title="Gain at the 32 codes, tt")
    axes.grid(True, which="both", linewidth=0.3)
    return _save(figure, out, "gain_frequency.png")


def step_error(spec, out):
    figure, (steps, errors) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    model_folder = Path(spec) / "model"
    for corner, folder in corners(spec, "gain"):
        relative = code_gains(folder) - code_gains(folder)[0]
        line, = steps.plot(range(1, 32), np.diff(relative) - 1, marker=".", linewidth=0.8, label=corner)
        errors.plot(range(32), relative - np.arange(32), marker=".", linewidth=0.8, label=corner)
        modelled = model_gains(model_folder / corner) if (model_folder / corner).is_dir() else None
        if modelled is not None:
            steps.plot(range(1, 32), np.diff(modelled - modelled[0]) - 1, linestyle="--", linewidth=0.8,
                       color=line.get_color())
    steps.set(xlabel="Code (step into)", ylabel="Step error (dB)", ylim=(-0.5, 0.5),
              title="Step error (dashed: model)")
    errors.set(xlabel="Code", ylabel="Gain error (dB)", ylim=(-1, 1), title="Gain error against code 0")
    for axes in (steps, errors):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    return _save(figure, out, "step_error.png")


def highpass(spec, out):
    freq, responses = code_responses(Path(spec) / "hp" / "tt")
    figure, axes = plt.subplots(figsize=SIZE)
    for code in (0, 15, 16, 31):
        axes.semilogx(freq, responses[code] - np.interp(1e6, freq, responses[code]), label=f"code {code}")
    axes.set(xlabel="Frequency (Hz)", ylabel="Gain against 1 MHz (dB)", xlim=(10, 1e8), ylim=(-40, 2),
             title="Offset-loop high-pass, tt")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    return _save(figure, out, "highpass.png")


def noise(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folder in corners(spec, "noise"):
        freq, (density,) = measure.read_wrdata(folder / "noise_spectrum.txt", 1)
        axes.loglog(freq, density * 1e9, label=corner)
    axes.set(xlabel="Frequency (Hz)", ylabel="Input noise (nV/rtHz)", title="Input-referred noise, code 31")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    return _save(figure, out, "noise.png")


def linearity(spec, out):
    figure, (gains, distortion) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for corner, folder in corners(spec, "p1db"):
        outputs, gain_db, hd3 = [], [], []
        for time, (vout, vin) in post.sweeps(folder / "p1db_runs.txt", 2, post.P1DB_STEPS, complex_values=False):
            amplitude_out, _ = measure.tone_amplitude(time, vout, 10e6, 8)
            amplitude_in, _ = measure.tone_amplitude(time, vin, 10e6, 8)
            outputs.append(amplitude_out)
            gain_db.append(20 * np.log10(amplitude_out / amplitude_in))
            hd3.append(measure.harmonic_dbc(time, vout, 10e6, 8, harmonic=3))
        gains.plot(outputs, gain_db, marker=".", label=corner)
        distortion.plot(outputs, hd3, marker=".", label=corner)
    gains.set(xlabel="Output (V peak differential)", ylabel="Gain (dB)", title="Gain at 10 MHz, code 31")
    distortion.set(xlabel="Output (V peak differential)", ylabel="HD3 (dBc)", title="HD3 at 10 MHz, code 31")
    for axes in (gains, distortion):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    return _save(figure, out, "linearity.png")


def offset_histogram(spec, out):
    runs = collect(spec).get("offset")
    if not runs:
        raise MeasureError(f"{spec}: no offset runs")
    figure, axes = plt.subplots(figsize=SIZE)
    values = []
    for corner in CORNERS:
        samples = [run for number, run in runs.get(corner, {}).items() if number > 0]
        residuals = [run[name] * 1e3 for run in samples for name in ("offset_positive_v", "offset_negative_v")]
        if residuals:
            values.append((corner, residuals))
    if not values:
        raise MeasureError(f"{spec}: no offset samples")
    axes.hist([residuals for _, residuals in values], bins=24, stacked=True,
              label=[f"{corner} ({len(residuals)})" for corner, residuals in values])
    axes.set(xlabel="Residual output offset (mV)", ylabel="Runs",
             title="Offset at code 31 with +-20 mV at the input, mismatch samples")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    return _save(figure, out, "offset_histogram.png")


def agc(spec, out):
    folder = Path(spec) / "agc" / "tt"
    time, columns = measure.read_wrdata(folder / "agc.txt", 13)
    vout, bits, enable = columns[0], columns[1:6], columns[6]
    codes = measure.code_waveform(time, bits, 0.5 * float(np.max(enable)))
    figure, (envelope, code) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    envelope.plot(time * 1e6, vout, linewidth=0.4, color="tab:blue")
    for threshold in (0.25, 0.40):
        envelope.axhline(threshold, color="tab:red", linewidth=0.6, linestyle="--")
        envelope.axhline(-threshold, color="tab:red", linewidth=0.6, linestyle="--")
    envelope.set(ylabel="OUTP - OUTN (V)", title="AGC loop closed on a 1 MHz tone, tt")
    code.step(time * 1e6, codes, where="post", color="tab:green")
    code.plot(time * 1e6, 31 * (enable > 0.5 * np.max(enable)), linewidth=0.6, color="tab:gray", label="AGC_EN")
    code.set(xlabel="Time (us)", ylabel="Code", ylim=(-1, 33))
    code.legend(fontsize=7, loc="lower right")
    for axes in (envelope, code):
        axes.grid(True, linewidth=0.3)
    return _save(figure, out, "agc.png")


def _save(figure, out, name):
    path = Path(out) / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


PLOTS = {
    "gain_frequency": gain_frequency,
    "step_error": step_error,
    "highpass": highpass,
    "noise": noise,
    "linearity": linearity,
    "offset_histogram": offset_histogram,
    "agc": agc,
}


def main(argv):
    if len(argv) < 3 or any(name not in PLOTS for name in argv[3:]):
        print(f"usage: python3 -m pga.plots SPEC_FOLDER OUT_FOLDER [{'|'.join(PLOTS)} ...]", file=sys.stderr)
        return 2
    spec, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    for name in argv[3:] or PLOTS:
        try:
            print(PLOTS[name](spec, out))
        except (MeasureError, OSError) as error:
            print(f"plots {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
