"""1 dB compression from a sine stepped in amplitude."""

import numpy as np

from .waveform import MeasurementError


def tone_components(t, v, frequency, start, stop, harmonics=1):
    """Sine and cosine coefficients of the tone and its harmonics over the whole cycles between start and stop.

    Returns [s1, c1, s2, c2, ...] for harmonics 1 to harmonics.
    """
    cycles = int(np.floor((stop - start) * frequency + 1e-9))
    if cycles < 1:
        raise MeasurementError(f"the window {start:g} to {stop:g} s holds no whole cycle at {frequency:g} Hz")
    if start < t[0] or start + cycles / frequency > t[-1] * (1 + 1e-12):
        raise MeasurementError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    grid = start + np.arange(64 * cycles) / (64 * frequency)
    samples = np.interp(grid, t, v)
    phase = 2 * np.pi * frequency * grid
    columns = []
    for k in range(1, harmonics + 1):
        columns += [np.sin(k * phase), np.cos(k * phase)]
    basis = np.column_stack(columns + [np.ones_like(grid)])
    return np.linalg.lstsq(basis, samples, rcond=None)[0][:-1]


def tone_amplitude(t, v, frequency, start, stop):
    """Amplitude of the tone at frequency in v over the whole cycles that fit between start and stop."""
    s1, c1 = tone_components(t, v, frequency, start, stop)
    return float(np.hypot(s1, c1))


def tone_and_second(t, v, frequency, start, stop):
    """Fundamental amplitude, and the second harmonic in phase with cos 2 theta of the fundamental's phase theta."""
    s1, c1, s2, c2 = tone_components(t, v, frequency, start, stop, harmonics=2)
    theta = np.arctan2(c1, s1)
    return float(np.hypot(s1, c1)), float(c2 * np.cos(2 * theta) - s2 * np.sin(2 * theta))


def steps(t, control, settle=0.5):
    """(start, stop) of each flat run of control that lasts at least a quarter of the longest, less its first settle share."""
    t, control = np.asarray(t, float), np.asarray(control, float)
    scale = max(np.abs(control).max(), 1e-30)
    change = np.nonzero(np.abs(np.diff(control)) > 1e-6 * scale)[0]
    firsts = np.concatenate([[0], change + 1])
    lasts = np.concatenate([change, [len(t) - 1]])
    runs = [(t[first], t[last]) for first, last in zip(firsts, lasts) if last > first and control[first] != 0]
    if not runs:
        return []
    longest = max(stop - start for start, stop in runs)
    return [(start + settle * (stop - start), stop) for start, stop in runs if stop - start >= 0.25 * longest]


def p1db(t, control, vin, vout, frequency, settle=0.5):
    """Output peak-to-peak swing at 1 dB gain compression, with the gain of the smallest step as reference.

    Returns (p1db_vpp, table) where table rows are (input amplitude, output amplitude, compression dB).
    """
    t = np.asarray(t, float)
    if len(t) < 16 or not np.all(np.diff(t) > 0):
        raise MeasurementError("the time axis is short or does not rise strictly")
    windows = steps(t, control, settle)
    if len(windows) < 3:
        raise MeasurementError(f"found {len(windows)} amplitude steps, at least 3 are needed")
    table = []
    for start, stop in windows:
        amplitude_in = tone_amplitude(t, vin, frequency, start, stop)
        amplitude_out = tone_amplitude(t, vout, frequency, start, stop)
        if amplitude_in <= 0:
            raise MeasurementError(f"no input tone between {start:g} and {stop:g} s")
        table.append((amplitude_in, amplitude_out))
    table.sort()
    gains = np.array([out / inp for inp, out in table])
    compression = 20 * np.log10(gains / gains[0])
    rows = [(inp, out, c) for (inp, out), c in zip(table, compression)]

    # first crossing of -1 dB, interpolated in log input amplitude
    below = np.nonzero(compression <= -1)[0]
    if len(below) == 0:
        raise MeasurementError(f"the gain compresses only {compression.min():.2f} dB over the stepped range")
    k = below[0]
    if k == 0:
        raise MeasurementError("the smallest step is already compressed by 1 dB")
    x = np.log10([table[k - 1][0], table[k][0]])
    fraction = (-1 - compression[k - 1]) / (compression[k] - compression[k - 1])
    amplitude_in = 10 ** (x[0] + fraction * (x[1] - x[0]))
    gain = gains[0] * 10 ** (-1 / 20)
    return 2 * amplitude_in * gain, rows
