"""Supply rejection from a DC sweep and a ripple transient."""

import numpy as np

from .waveform import MeasurementError


def rejection_db(gain):
    """Rejection in dB of a ripple gain (positive when the output ripple is smaller than the supply's)."""
    gain = abs(gain)
    if not np.isfinite(gain) or gain == 0:
        raise MeasurementError(f"a ripple gain of {gain:g} gives no rejection")
    return float(-20 * np.log10(gain))


def dc_gain(supply, output):
    """Slope of output against supply from a DC sweep of three or more points."""
    supply, output = np.asarray(supply, float), np.asarray(output, float)
    if supply.shape != output.shape or len(supply) < 3:
        raise MeasurementError("the DC sweep holds under 3 points, or its columns differ in length")
    if not np.all(np.isfinite(supply)) or not np.all(np.isfinite(output)):
        raise MeasurementError("the DC sweep holds nan or inf")
    if np.ptp(supply) <= 0:
        raise MeasurementError("the supply does not move in the DC sweep")
    return float(np.polyfit(supply, output, 1)[0])


def tone_gains(t, supply, output, tones, start, window, points_per_cycle=16):
    """Complex gain from supply to output at each tone, by a DFT over window seconds from start.

    Every tone must fit a whole number of cycles in the window, and every tone must be present in the supply.
    """
    t, supply, output = (np.asarray(x, float) for x in (t, supply, output))
    if not (t.shape == supply.shape == output.shape) or len(t) < 16:
        raise MeasurementError("the ripple waveform is empty, short, or its columns differ in length")
    if not np.all(np.diff(t) > 0):
        raise MeasurementError("the time axis does not rise strictly")
    if not np.all(np.isfinite(supply)) or not np.all(np.isfinite(output)):
        raise MeasurementError("the ripple waveform holds nan or inf")
    if start < t[0] or start + window > t[-1] * (1 + 1e-12):
        raise MeasurementError(f"the window {start:g} to {start + window:g} s lies outside the waveform "
                               f"({t[0]:g} to {t[-1]:g} s)")

    # find the bin of each tone
    bins = []
    for tone in tones:
        cycles = tone * window
        if abs(cycles - round(cycles)) > 1e-6 * cycles or round(cycles) < 1:
            raise MeasurementError(f"{tone:g} Hz does not fit a whole number of cycles in {window:g} s")
        bins.append(int(round(cycles)))

    # resample and transform
    count = 2 * int(np.ceil(points_per_cycle * max(bins) / 2))
    grid = start + np.arange(count) * window / count
    supply_spectrum = np.fft.rfft(np.interp(grid, t, supply))
    output_spectrum = np.fft.rfft(np.interp(grid, t, output))

    # divide by each supply tone
    ripple_rms = np.std(np.interp(grid, t, supply))
    gains = []
    for tone, k in zip(tones, bins):
        amplitude = 2 * abs(supply_spectrum[k]) / count
        if not amplitude > 1e-3 * ripple_rms:
            raise MeasurementError(f"the supply holds no tone at {tone:g} Hz")
        gains.append(complex(output_spectrum[k] / supply_spectrum[k]))
    return gains


def worst(points):
    """(frequency, rejection) of the smallest rejection among (frequency, rejection) pairs."""
    points = list(points)
    if not points:
        raise MeasurementError("no rejection to judge")
    return min(points, key=lambda point: point[1])
