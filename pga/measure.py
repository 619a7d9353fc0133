import numpy as np


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _array(values, name, kind, minimum_length):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum_length:
        raise MeasureError(f"{name} has {array.size} points, needs {minimum_length} or more")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _real(values, name, minimum_length=1):
    if np.iscomplexobj(values):
        raise MeasureError(f"{name} must be real")
    return _array(values, name, float, minimum_length)


def _complex(values, name, minimum_length=1):
    return _array(values, name, complex, minimum_length)


def _scalar(value, name):
    if value is None:
        raise MeasureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _increasing(array, name):
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")


def _same_length(first, second, names):
    if first.size != second.size:
        raise MeasureError(f"{names[0]} has {first.size} points and {names[1]} has {second.size}")


def _frequency_response(freq, response, name, kind=_real):
    frequency = _real(freq, "freq", minimum_length=2)
    values = kind(response, name, minimum_length=2)
    _same_length(frequency, values, ("freq", name))
    if frequency[0] <= 0:
        raise MeasureError("freq must be positive")
    _increasing(frequency, "freq")
    return frequency, values


def _waveform(time, signal):
    times = _real(time, "time", minimum_length=2)
    values = _real(signal, "signal", minimum_length=2)
    _same_length(times, values, ("time", "signal"))
    _increasing(times, "time")
    return times, values


def _in_band(frequency, reference, name):
    reference = _scalar(reference, name)
    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasureError(f"{name} {reference:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return reference


def _log_crossing(f_low, f_high, value_low, value_high, target):
    fraction = (target - value_low) / (value_high - value_low)
    return float(np.exp(np.log(f_low) + fraction * (np.log(f_high) - np.log(f_low))))


def _gain_at(frequency, gain_db, reference):
    return float(np.interp(np.log(reference), np.log(frequency), gain_db))


# FILES

def read_wrdata(path, vectors, complex_values=False):
    """Columns of an ngspice wrdata file written with wr_singlescale: the scale, then each vector."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if lines and lines[0] and not _is_number(lines[0][0]):
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path} holds no data")

    width = 1 + vectors * (2 if complex_values else 1)
    if any(len(line) != width for line in lines):
        raise MeasureError(f"{path} does not have {width} columns on every line")
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a field that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds NaN or infinite values")

    scale = table[:, 0]
    if complex_values:
        columns = [table[:, 1 + 2 * n] + 1j * table[:, 2 + 2 * n] for n in range(vectors)]
    else:
        columns = [table[:, 1 + n] for n in range(vectors)]
    return scale, columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# FREQUENCY RESPONSE

def phase_margin(freq, loop_gain):
    frequency, gain = _frequency_response(freq, loop_gain, "loop_gain", kind=_complex)
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop_gain is zero at some frequency")

    # A loop of the wrong sign or below unity at DC has no margin to read.
    if abs(np.degrees(np.angle(gain[0]))) > 20 or magnitude[0] <= 1:
        return -180.0

    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain stays above 1 over the whole band")
    high = below[0]
    low = high - 1

    log_frequency = np.log(frequency)
    log_magnitude = np.log(magnitude)
    fraction = (0 - log_magnitude[low]) / (log_magnitude[high] - log_magnitude[low])
    phase = np.unwrap(np.angle(gain))
    crossover_phase = phase[low] + fraction * (phase[high] - phase[low])
    return float(180.0 + np.degrees(crossover_phase))


def highpass_corner(freq, gain_db, ref_freq=10e6):
    frequency, gain = _frequency_response(freq, gain_db, "gain_db")
    reference = _in_band(frequency, ref_freq, "ref_freq")
    target = _gain_at(frequency, gain, reference) - 3.0

    below_reference = frequency < reference
    points_f = np.append(frequency[below_reference], reference)
    points_g = np.append(gain[below_reference], target + 3.0)
    under = np.nonzero(points_g <= target)[0]
    if under.size == 0:
        raise MeasureError("gain never falls 3 dB below the reference, the corner is under the band")
    low = under[-1]
    return _log_crossing(points_f[low], points_f[low + 1], points_g[low], points_g[low + 1], target)


def bandwidth(freq, gain_db, ref_freq=1e6):
    frequency, gain = _frequency_response(freq, gain_db, "gain_db")
    reference = _in_band(frequency, ref_freq, "ref_freq")
    target = _gain_at(frequency, gain, reference) - 3.0

    above_reference = frequency > reference
    points_f = np.insert(frequency[above_reference], 0, reference)
    points_g = np.insert(gain[above_reference], 0, target + 3.0)
    under = np.nonzero(points_g <= target)[0]
    if under.size == 0:
        raise MeasureError("gain never falls 3 dB below the reference, the bandwidth is over the band")
    high = under[0]
    return _log_crossing(points_f[high - 1], points_f[high], points_g[high - 1], points_g[high], target)


def peaking_db(freq, gain_db, ref_freq=10e6):
    frequency, gain = _frequency_response(freq, gain_db, "gain_db")
    reference = _in_band(frequency, ref_freq, "ref_freq")
    return float(np.max(gain) - _gain_at(frequency, gain, reference))


# GAIN CODES

def gain_steps(gains_db):
    gains = _real(gains_db, "gains_db")
    if gains.size != 32:
        raise MeasureError(f"gains_db has {gains.size} codes, needs exactly 32")
    relative = gains - gains[0]
    steps = np.diff(relative)
    errors = relative - np.arange(32)
    return {
        "step_min_db": float(np.min(steps)),
        "step_max_db": float(np.max(steps)),
        "gain_error_min_db": float(np.min(errors)),
        "gain_error_max_db": float(np.max(errors)),
    }


# TRANSIENT

def tone_amplitude(time, signal, freq, cycles):
    (amplitude,), offset = _tone_fit(time, signal, freq, cycles, (1,))
    return amplitude, offset


def harmonic_dbc(time, signal, freq, cycles, harmonic=3):
    """Level of one harmonic against the fundamental, over the last whole periods."""
    if isinstance(harmonic, bool) or not isinstance(harmonic, (int, np.integer)) or harmonic < 2:
        raise MeasureError(f"harmonic must be a whole number of 2 or more, not {harmonic!r}")
    (fundamental, overtone), _ = _tone_fit(time, signal, freq, cycles, (1, harmonic))
    if fundamental == 0:
        raise MeasureError("the signal holds no fundamental")
    if overtone == 0:
        raise MeasureError(f"harmonic {harmonic} is exactly zero, so it has no level in dB")
    return float(20 * np.log10(overtone / fundamental))


def _tone_fit(time, signal, freq, cycles, harmonics):
    times, values = _waveform(time, signal)
    frequency = _scalar(freq, "freq")
    if frequency <= 0:
        raise MeasureError("freq must be positive")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, not {cycles!r}")

    window = cycles / frequency
    start = times[-1] - window
    if start < times[0]:
        raise MeasureError(f"the record is shorter than {cycles} periods")
    inside = np.count_nonzero(times >= start)
    highest = max(harmonics)
    if inside < 4 * cycles * highest:
        raise MeasureError(f"only {inside} samples in the last {cycles} periods")

    # Midpoints of a uniform grid, so the sines and cosines are orthogonal over the window.
    count = max(64 * cycles * highest, 4 * inside)
    grid = start + (np.arange(count) + 0.5) * window / count
    resampled = np.interp(grid, times, values)
    phase = 2 * np.pi * frequency * grid
    columns = []
    for order in harmonics:
        columns += [np.sin(order * phase), np.cos(order * phase)]
    basis = np.column_stack(columns + [np.ones(count)])
    solution, *_ = np.linalg.lstsq(basis, resampled, rcond=None)
    amplitudes = tuple(float(np.hypot(solution[2 * n], solution[2 * n + 1])) for n in range(len(harmonics)))
    return amplitudes, float(solution[-1])


def compression_point(amplitude_in, amplitude_out, drop_db=1.0):
    _, outputs, relative, drop = _gain_curve(amplitude_in, amplitude_out, drop_db)
    fallen = np.nonzero(relative <= -drop)[0]
    if fallen.size == 0:
        raise MeasureError(f"gain stays within {drop:g} dB of its small-signal value")
    high = fallen[0]
    low = high - 1
    fraction = (-drop - relative[low]) / (relative[high] - relative[low])
    return float(outputs[low] + fraction * (outputs[high] - outputs[low]))


def gain_expansion(amplitude_in, amplitude_out, drop_db=1.0, up_to=None):
    """Largest gain above the small-signal gain, over the amplitudes short of compression.

    With up_to, only outputs up to that amplitude count, and the gain at exactly that
    output is interpolated on a log amplitude scale. A curve that compresses short of
    up_to counts up to its compression.
    """
    _, outputs, relative, drop = _gain_curve(amplitude_in, amplitude_out, drop_db)
    fallen = np.nonzero(relative <= -drop)[0]
    end = fallen[0] if fallen.size else relative.size
    if up_to is None:
        return float(np.max(relative[:end]))

    level = _scalar(up_to, "up_to")
    if not outputs[0] <= level:
        raise MeasureError(f"up_to {level:g} lies under the smallest output {outputs[0]:g}")
    above = np.nonzero(outputs[:end] >= level)[0]
    if above.size == 0:
        return float(np.max(relative[:end]))
    high = above[0]
    if high == 0:
        return float(relative[0])
    low = high - 1
    fraction = np.log(level / outputs[low]) / np.log(outputs[high] / outputs[low])
    edge = relative[low] + fraction * (relative[high] - relative[low])
    return float(max(np.max(relative[:high]), edge))


def _gain_curve(amplitude_in, amplitude_out, drop_db):
    inputs = _real(amplitude_in, "amplitude_in", minimum_length=2)
    outputs = _real(amplitude_out, "amplitude_out", minimum_length=2)
    _same_length(inputs, outputs, ("amplitude_in", "amplitude_out"))
    drop = _scalar(drop_db, "drop_db")
    if drop <= 0:
        raise MeasureError("drop_db must be positive")
    if np.any(inputs <= 0) or np.any(outputs <= 0):
        raise MeasureError("amplitudes must be positive")
    _increasing(inputs, "amplitude_in")
    gain_db = 20 * np.log10(outputs / inputs)
    return inputs, outputs, gain_db - gain_db[0], drop


def at_amplitude(amplitudes, values, amplitude):
    """A figure read at one amplitude, interpolated on a log amplitude scale."""
    levels = _real(amplitudes, "amplitudes", minimum_length=2)
    figures = _real(values, "values", minimum_length=2)
    _same_length(levels, figures, ("amplitudes", "values"))
    target = _scalar(amplitude, "amplitude")
    if np.any(levels <= 0) or target <= 0:
        raise MeasureError("amplitudes must be positive")
    _increasing(levels, "amplitudes")
    if not levels[0] <= target <= levels[-1]:
        raise MeasureError(f"amplitude {target:g} lies outside {levels[0]:g} to {levels[-1]:g}")
    return float(np.interp(np.log(target), np.log(levels), figures))


def settled_mean(time, signal, start):
    times, values = _waveform(time, signal)
    begin = _scalar(start, "start")
    if not times[0] <= begin < times[-1]:
        raise MeasureError(f"start {begin:g} lies outside the record")
    return _time_mean(times, values, begin)


def _time_mean(times, values, begin):
    keep = times > begin
    span_t = np.insert(times[keep], 0, begin)
    span_v = np.insert(values[keep], 0, np.interp(begin, times, values))
    area = np.sum(np.diff(span_t) * (span_v[1:] + span_v[:-1]) / 2)
    return float(area / (span_t[-1] - span_t[0]))


def settle_time(time, signal, fraction=0.9, final=None):
    times, values = _waveform(time, signal)
    share = _scalar(fraction, "fraction")
    if share <= 0:
        raise MeasureError("fraction must be positive")
    if final is None:
        target = _time_mean(times, values, times[-1] - 0.05 * (times[-1] - times[0]))
    else:
        target = _scalar(final, "final")
    if target == 0:
        raise MeasureError("the final value is zero, so no fraction of it has a direction")

    threshold = share * target
    direction = np.sign(target)
    short = np.nonzero(direction * (values - threshold) < 0)[0]
    if short.size == 0:
        return float(times[0])
    last = short[-1]
    if last == times.size - 1:
        raise MeasureError("the signal ends short of the threshold")
    step = (threshold - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + step * (times[last + 1] - times[last]))


def first_reach(time, signal, level):
    """The first time at which the signal reaches `level`, coming from the side that it starts on."""
    times, values = _waveform(time, signal)
    target = _scalar(level, "level")
    direction = 1.0 if values[0] < target else -1.0
    reached = np.nonzero(direction * (values - target) >= 0)[0]
    if reached.size == 0:
        raise MeasureError("the signal never reaches the level")
    index = reached[0]
    if index == 0:
        return float(times[0])
    step = (target - values[index - 1]) / (values[index] - values[index - 1])
    return float(times[index - 1] + step * (times[index] - times[index - 1]))


# DIGITAL WAVEFORMS

def rising_edges(time, signal, threshold):
    """Times at which a signal rises through `threshold`, interpolated between samples."""
    times, values = _waveform(time, signal)
    level = _scalar(threshold, "threshold")
    below = values < level
    crossings = np.nonzero(below[:-1] & ~below[1:])[0]
    steps = (level - values[crossings]) / (values[crossings + 1] - values[crossings])
    return times[crossings] + steps * (times[crossings + 1] - times[crossings])


def code_waveform(time, bits, threshold):
    """The number that `bits` (most significant first) carry at each sample."""
    if bits is None or len(bits) == 0:
        raise MeasureError("bits is missing")
    level = _scalar(threshold, "threshold")
    codes = np.zeros(_real(time, "time", minimum_length=2).size, dtype=int)
    for bit in bits:
        _, values = _waveform(time, bit)
        codes = 2 * codes + (values > level)
    return codes


def code_changes(time, codes, merge):
    """(time, new code) of each change; changes less than `merge` apart are one change, since
    the bits of one code step switch a little apart."""
    times, values = _waveform(time, codes)
    gap = _scalar(merge, "merge")
    if gap < 0:
        raise MeasureError("merge must not be negative")
    changes = []
    for index in np.nonzero(np.diff(values) != 0)[0] + 1:
        if changes and times[index] - changes[-1][0] < gap:
            changes[-1] = (changes[-1][0], int(values[index]))
        else:
            changes.append((float(times[index]), int(values[index])))
    return changes


def first_quiet_window(starts, change_times, after):
    """The end of the first window (from one start to the next) that begins at or after `after`
    and holds no change."""
    begin = _scalar(after, "after")
    edges = [float(value) for value in starts if value >= begin]
    for opening, closing in zip(edges, edges[1:]):
        if not any(opening <= moment < closing for moment in change_times):
            return closing
    raise MeasureError("no window without a code change")


def peak(time, signal, start, stop):
    """The largest magnitude of the signal from `start` to `stop`."""
    times, values = _waveform(time, signal)
    begin, end = _scalar(start, "start"), _scalar(stop, "stop")
    if not times[0] <= begin < end <= times[-1]:
        raise MeasureError(f"{begin:g} to {end:g} s does not lie inside the record")
    inside = (times >= begin) & (times <= end)
    return float(np.max(np.abs(values[inside])))


# SELECTION

def worst(values, key=abs):
    if values is None:
        raise MeasureError("values is missing")
    items = list(values)
    if not items:
        raise MeasureError("values is empty")
    scores = []
    for item in items:
        try:
            score = float(key(item))
        except (TypeError, ValueError):
            raise MeasureError(f"cannot judge {item!r}") from None
        if not np.isfinite(score):
            raise MeasureError(f"{item!r} is not finite")
        scores.append(score)
    return items[int(np.argmax(scores))]
