"""Checks of the test sequencer's outputs, cycle by cycle."""

import numpy as np

from .waveform import MeasurementError

LEVELS = 4
CYCLES_PER_LEVEL = 8
SEQUENCE = LEVELS * CYCLES_PER_LEVEL


def rising_edges(t, v, threshold):
    """Times at which v rises through threshold, interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (threshold - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def sample_cycles(t, signals, threshold, settle=0.1):
    """One record a TCK cycle: the inputs just before its rising edge, the outputs just before the next.

    signals maps names to waveforms and holds tck, trst_n, tstart, ten, d1, d0, tstrobe and test. Digital
    values are read against threshold. settle is the share of a cycle left before each edge.
    """
    t = np.asarray(signals["time"], float)
    needed = ["tck", "trst_n", "tstart", "ten", "d1", "d0", "tstrobe", "test"]
    missing = [name for name in needed if name not in signals]
    if missing:
        raise MeasurementError(f"the waveform has no {', '.join(missing)}")
    if len(t) < 16 or not np.all(np.diff(t) > 0):
        raise MeasurementError("the waveform is short or its time axis does not rise strictly")
    edges = rising_edges(t, signals["tck"], threshold)
    if len(edges) < SEQUENCE + 2:
        raise MeasurementError(f"the waveform holds {len(edges)} clock edges, too few for one sequence")

    def read(name, times):
        return np.interp(times, t, np.asarray(signals[name], float))

    periods = np.diff(edges)
    before = edges[:-1] - settle * np.concatenate([[periods[0]], periods[:-1]])
    end = edges[1:] - settle * periods
    record = {"edge": edges[:-1], "period": periods, "end": end}
    for name in ("trst_n", "tstart"):
        record[name] = read(name, before) > threshold
    for name in ("ten", "d1", "d0", "tstrobe"):
        record[name] = read(name, end) > threshold
    record["code"] = 2 * record["d1"].astype(int) + record["d0"].astype(int)
    record["test"] = read("test", end)

    # flag cycles that hold any low on the reset pin
    low = np.asarray(signals["trst_n"], float) <= threshold
    record["reset"] = np.array([low[(t >= a) & (t <= b)].any() for a, b in zip(edges[:-1], edges[1:])])
    return record


def check(record, expected_test, tolerance):
    """Failures of one record against the sequencer's rules; returns (failures, summary).

    expected_test holds the settled TEST of each code, and tolerance the allowed error at a strobe.
    """
    failures = []
    cycles = len(record["edge"])
    ten, code, strobe = record["ten"], record["code"], record["tstrobe"]
    summary = {"complete": 0, "interrupted": 0, "strobes": int(strobe.sum()), "slow": 0}

    # idle cycles: data mode
    for k in np.nonzero(~ten)[0]:
        if strobe[k] or code[k] != 0:
            failures.append(f"cycle {k}: idle with code {code[k]} and strobe {int(strobe[k])}")

    # runs of the enable
    starts = [k for k in range(cycles) if ten[k] and (k == 0 or not ten[k - 1])]
    for first in starts:
        last = first
        while last + 1 < cycles and ten[last + 1]:
            last += 1
        length = last - first + 1
        by_reset = last + 1 < cycles and record["reset"][last + 1]
        open_end = last + 1 == cycles

        # start only on a new start request out of reset
        if not (record["tstart"][first] and record["trst_n"][first]) or (first > 0 and record["tstart"][first - 1]):
            failures.append(f"cycle {first}: enabled without a new start")

        # order, length of each level and strobe place
        for offset in range(min(length, SEQUENCE)):
            k = first + offset
            level, position = divmod(offset, CYCLES_PER_LEVEL)
            if code[k] != level:
                failures.append(f"cycle {k}: code {code[k]}, {level} expected in cycle {offset} of the sequence")
            if strobe[k] != (position == CYCLES_PER_LEVEL - 1):
                failures.append(f"cycle {k}: strobe {int(strobe[k])} in cycle {position + 1} of level {level}")
            if strobe[k] and abs(record["test"][k] - expected_test[code[k]]) > tolerance:
                failures.append(f"cycle {k}: TEST {record['test'][k]:.5f} V at the strobe of code {code[k]}, "
                                f"{expected_test[code[k]]:.5f} V expected")
        if length > SEQUENCE:
            failures.append(f"cycle {first}: enabled for {length} cycles, more than {SEQUENCE}")
        elif length < SEQUENCE and not (by_reset or open_end):
            failures.append(f"cycle {first}: enabled for {length} cycles and left without a reset")
        if length == SEQUENCE:
            summary["complete"] += 1
            if np.median(record["period"][first:last + 1]) > 500e-9:
                summary["slow"] += 1
        elif by_reset:
            summary["interrupted"] += 1

    # every start request out of reset while idle begins a run
    for k in range(1, cycles):
        request = record["tstart"][k] and not record["tstart"][k - 1] and record["trst_n"][k]
        if request and not ten[k - 1] and not ten[k]:
            failures.append(f"cycle {k}: a start request while idle began no sequence")
    return failures, summary
