"""Waveform measurements"""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A raw file or waveform that cannot give the asked figure, so no guess is printed."""


def read_raw(path, traces):
    """Return {name: array} for the named traces of an ngspice raw file, read with spicelib."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: raw file not found")

    # import late so that the pure-numpy functions work without spicelib
    from spicelib import RawRead

    try:
        raw = RawRead(str(path), traces_to_read=list(traces), dialect="ngspice", verbose=False)
    except Exception as error:
        raise MeasurementError(f"{path}: unreadable raw file ({error})") from error

    names = {name.lower(): name for name in raw.get_trace_names()}
    waves = {}
    for trace in traces:
        if trace.lower() not in names:
            raise MeasurementError(f"{path}: no trace {trace}")
        wave = np.asarray(raw.get_trace(names[trace.lower()]).get_wave(0))
        if len(wave) != raw.nPoints or not len(wave):
            raise MeasurementError(f"{path}: trace {trace} has {len(wave)} of {raw.nPoints} points")
        waves[trace] = wave
    for name in ("time", "frequency"):
        if name in waves:
            axis = np.abs(waves[name].real)
            if np.any(np.diff(axis) < 0):
                raise MeasurementError(f"{path}: {name} is not monotonic")
            waves[name] = axis
    return waves


def sample(time, values, instants):
    """Values at the given instants, by linear interpolation."""
    time, values, instants = (np.asarray(array, dtype=float) for array in (time, values, instants))
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError(
            f"sampling instants {instants.min():.4g} to {instants.max():.4g} s lie outside the run "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(instants, time, values)


def tone(samples, fundamental_bin=1):
    """Fundamental amplitude and SFDR of a coherent record.

    The record must hold an integer number of tone periods, so no window is
    used. The fundamental sits in fundamental_bin, and every other bin but DC
    counts as a spur.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or not np.all(np.isfinite(samples)):
        raise MeasurementError(f"a record of {count} samples with non-finite values cannot give a tone")
    if not 0 < fundamental_bin < count // 2:
        raise MeasurementError(f"fundamental bin {fundamental_bin} outside 1 to {count // 2 - 1}")

    amplitudes = np.abs(np.fft.rfft(samples)) * 2 / count
    amplitudes[count // 2] /= 2 if count % 2 == 0 else 1
    fundamental = amplitudes[fundamental_bin]
    spurs = np.delete(amplitudes[1:], fundamental_bin - 1)
    largest = spurs.max()
    if fundamental <= 0:
        raise MeasurementError("the record holds no fundamental")
    sfdr = np.inf if largest == 0 else 20 * np.log10(fundamental / largest)
    return {"amplitude": fundamental, "sfdr_db": sfdr, "amplitudes": amplitudes,
            "worst_bin": int(np.argmax(np.insert(spurs, fundamental_bin - 1, 0)) + 1)}


def harmonic(samples, order):
    """Level of one harmonic against the fundamental, in dB, from a record of one tone period."""
    found = tone(samples)
    if not 1 < order < len(samples) // 2:
        raise MeasurementError(f"harmonic {order} outside 2 to {len(samples) // 2 - 1}")
    return 20 * np.log10(max(found["amplitudes"][order], 1e-300) / found["amplitude"])

def beat(time, out, start, period, count, input_amplitude):
    """Sample the output once a clock period and return the beat figures."""
    instants = start + period * np.arange(count)
    record = sample(time, out, instants)
    found = tone(record)
    return {"sfdr_db": found["sfdr_db"], "gain": found["amplitude"] / input_amplitude,
            "worst_bin": found["worst_bin"], "record": record}


def bandwidth(frequency, response, reference=1.0):
    """The -3 dB frequency of a low-pass response, relative to reference.

    The response must start above the -3 dB level and cross it once going
    down; a rising response or one that never crosses is an error.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response)) / abs(reference)
    level = 10 ** (-3 / 20)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise through the sweep")
    if magnitude[0] <= level:
        raise MeasurementError(f"the response starts at {magnitude[0]:.3g}, already 3 dB down")
    below = np.nonzero(magnitude <= level)[0]
    if not len(below):
        raise MeasurementError(f"the response never falls 3 dB below {frequency[-1]:.3g} Hz")
    last = below[0]
    high, low = np.log10(frequency[last]), np.log10(frequency[last - 1])
    share = (magnitude[last - 1] - level) / (magnitude[last - 1] - magnitude[last])
    return 10 ** (low + share * (high - low))


def offset(time, positive, negative, decision, threshold):
    """Input offset of a comparator from one slow ramp.

    The offset is positive minus negative input at the first change of the
    decision, and a rising or a falling ramp gives the same value.
    """
    time, positive, negative, decision = (np.asarray(a, dtype=float) for a in (time, positive, negative, decision))
    state = decision > threshold
    changes = np.nonzero(state[1:] != state[:-1])[0]
    if not len(changes):
        raise MeasurementError("the decision never changes during the ramp")
    index = changes[0]
    ramp = positive - negative
    rising = ramp[-1] > ramp[0]
    if state[index + 1] != rising:
        raise MeasurementError("the decision moves against the ramp, so inputs or output are swapped")
    share = (threshold - decision[index]) / (decision[index + 1] - decision[index])
    return ramp[index] + share * (ramp[index + 1] - ramp[index])


def worst(values, sense):
    """The worst of several figures: the lowest for sense 'min', the highest for 'max'."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasurementError(f"no finite figures to pick from: {values}")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasurementError(f"unknown sense {sense!r}")
