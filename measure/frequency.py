"""Figures from AC data."""

import numpy as np

from .waveform import MeasurementError


def gain_at(frequency, gain_db, where):
    if not frequency[0] <= where <= frequency[-1]:
        raise MeasurementError(f"{where:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(where), np.log10(frequency), gain_db))


def response(frequency, gain_db, reference_hz=1e6):
    """Bandwidth, peaking and in-band dip of a low-pass response against its gain at reference_hz.

    The dip is the lowest point below the band edge from which the gain rises again.

    Returns a dict with reference_db, bw_hz, peaking_db (never below 0) and dip_db (never above 0).
    """
    frequency, gain_db = np.asarray(frequency, float), np.asarray(gain_db, float)
    if frequency.shape != gain_db.shape or len(frequency) < 3:
        raise MeasurementError("frequency and gain differ in length or hold under 3 points")
    if not np.all(np.diff(frequency) > 0):
        raise MeasurementError("the frequency axis does not rise strictly")
    reference = gain_at(frequency, gain_db, reference_hz)
    relative = gain_db - reference
    above = frequency >= reference_hz

    # first fall through -3 dB above the reference
    index = np.nonzero(above & (relative < -3))[0]
    if len(index) == 0:
        raise MeasurementError("the gain never falls 3 dB below its reference within the sweep")
    k = index[0]
    if k == 0 or not above[k - 1]:
        raise MeasurementError("the gain is already 3 dB down at the reference frequency")
    fraction = (-3 - relative[k - 1]) / (relative[k] - relative[k - 1])
    bandwidth = 10 ** (np.log10(frequency[k - 1]) + fraction * (np.log10(frequency[k]) - np.log10(frequency[k - 1])))

    # a dip is a low point that the response climbs out of by 0.1 dB before the band edge
    band = relative[above & (frequency <= bandwidth)]
    later = np.maximum.accumulate(band[::-1])[::-1]
    recovering = band[:-1][later[1:] >= band[:-1] + 0.1]
    dip = float(recovering.min()) if len(recovering) else 0.0
    return {"reference_db": reference, "bw_hz": float(bandwidth),
            "peaking_db": max(0.0, float(relative[above].max())), "dip_db": min(0.0, dip)}

