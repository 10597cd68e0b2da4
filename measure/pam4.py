"""PAM4 levels, eyes and ratio of level mismatch."""

import numpy as np

from .waveform import MeasurementError

BAUD = 28e9
GRAY = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


def prbs7(count, seed=0x7F):
    """count bits of PRBS7 (x^7 + x^6 + 1)."""
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def prbs13(count, seed=0x1FFF):
    """count bits of PRBS13 (x^13 + x^12 + x^2 + x + 1, IEEE Std 802.3 clause 120.5.11.2.1)."""
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 12) ^ (state >> 11) ^ (state >> 1) ^ state) & 1
        state = ((state << 1) | bit) & 0x1FFF
        bits.append(bit)
    return bits


def prbs13q_symbols(lead=32):
    """Gray-coded PAM4 symbols from two periods of PRBS13 (one period of PRBS13Q, 8191 symbols), led by its last lead symbols."""
    bits = prbs13(2 * 8191)
    period = [GRAY[(bits[2 * n], bits[2 * n + 1])] for n in range(8191)]
    return period[-lead:] + period if lead else period


def de_bruijn(levels=4, order=2):
    """One cycle of a de Bruijn sequence: every run of order symbols occurs exactly once, the wrap included."""
    word, cycle = [0] * (order + 1), []

    # extend the Lyndon words (Fredricksen, Kessler and Maiorana)
    def extend(position, period):
        if position > order:
            if order % period == 0:
                cycle.extend(word[1:period + 1])
            return
        word[position] = word[position - period]
        extend(position + 1, period)
        for symbol in range(word[position - period] + 1, levels):
            word[position] = symbol
            extend(position + 1, position)

    extend(1, 1)
    return cycle


def symbols(count=127, lead=16):
    """Gray-coded PAM4 symbols (0 to 3) from bit pairs of PRBS7, one full period led by its last lead symbols."""
    bits = prbs7(2 * count)
    period = [GRAY[(bits[2 * n], bits[2 * n + 1])] for n in range(count)]
    return period[-lead:] + period if lead else period


def rlm(levels):
    """Ratio of level mismatch from the four mean levels in symbol order (IEEE Std 802.3, 120D.3.1.2)."""
    v0, v1, v2, v3 = map(float, levels)
    middle = (v0 + v3) / 2
    if abs(v0 - middle) < 1e-15:
        raise MeasurementError("the outer levels are equal, so the level mismatch is undefined")
    es1 = (v1 - middle) / (v0 - middle)
    es2 = (v2 - middle) / (v3 - middle)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)


def _sample(t, v, times):
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasurementError("the waveform does not cover every symbol that is analysed")
    return np.interp(times, t, v)


def _eyes(samples, sequence, polarity):
    groups = [samples[sequence == k] * polarity for k in range(4)]
    if any(len(group) == 0 for group in groups):
        raise MeasurementError("a PAM4 level never occurs in the analysed symbols")
    eyes = [groups[k + 1].min() - groups[k].max() for k in range(3)]
    return eyes, [group.mean() * polarity for group in groups]


def analyse(t, v, sequence, start, skip=16, baud=BAUD, phases=64, max_delay_ui=12):
    """Eye heights, levels, ratio of level mismatch and sampling phase of a PAM4 waveform.

    sequence holds the transmitted symbols (0 to 3); symbol n is launched over
    [start + n/baud, start + (n+1)/baud). The first skip symbols are left out. The channel
    delay is found by correlation, then the phase with the largest smallest eye is taken.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    sequence = np.asarray(sequence)
    if len(t) != len(v) or len(t) < 16:
        raise MeasurementError("the waveform is empty, short, or its columns differ in length")
    if not np.all(np.diff(t) > 0):
        raise MeasurementError("the time axis does not rise strictly")
    if not np.all(np.isfinite(v)):
        raise MeasurementError("the waveform holds nan or inf")
    unit = 1 / baud
    usable = int(np.floor((t[-1] - start) / unit - max_delay_ui - 1))
    if usable - skip < 32:
        raise MeasurementError(f"the waveform holds {max(usable, 0)} whole symbols after the delay search, too few to analyse")
    index = np.arange(skip, min(usable, len(sequence)))
    wanted = sequence[index].astype(float)

    # channel delay by correlation with the symbol values
    delays = np.arange(0, max_delay_ui * phases) * unit / phases
    scores = []
    for delay in delays:
        samples = _sample(t, v, start + delay + (index + 0.5) * unit)
        scores.append(np.corrcoef(samples, wanted)[0, 1] if np.ptp(samples) > 0 else 0.0)
    scores = np.nan_to_num(np.array(scores))
    best = int(np.argmax(np.abs(scores)))
    polarity = 1.0 if scores[best] >= 0 else -1.0

    # sampling phase within one symbol of that delay
    result = None
    for step in range(-phases // 2, phases // 2):
        delay = delays[best] + step * unit / phases
        samples = _sample(t, v, start + delay + (index + 0.5) * unit)
        eyes, levels = _eyes(samples, sequence[index], polarity)
        if result is None or min(eyes) > min(result["eyes"]):
            result = {"eyes": eyes, "levels": levels, "delay": delay}
    result["rlm"] = rlm(result["levels"])
    result["polarity"] = polarity
    return result
