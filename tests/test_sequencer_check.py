import numpy as np
import pytest

from measure import sequencer_check
from measure.waveform import MeasurementError

HIGH = 1.2
LEVELS = [1.25, 1.33, 1.41, 1.48]


def sequencer(trst_n, tstart, strobe_cycle=7, level_cycles=8):
    """Outputs after each clock edge for sampled inputs, as the sequencer's rules give them."""
    ten, code, count, seen = 0, 0, 0, 0
    outputs = []
    for reset, start in zip(trst_n, tstart):
        if not reset:
            ten, code, count, seen = 0, 0, 0, 0
        else:
            if not ten:
                if start and not seen:
                    ten, code, count = 1, 0, 0
            else:
                count += 1
                if count == level_cycles:
                    count = 0
                    if code == 3:
                        ten, code = 0, 0
                    else:
                        code += 1
            seen = start
        outputs.append((ten, code, int(ten and count == strobe_cycle)))
    return outputs


def waveform(cycles=100, starts=(3, 12, 50), reset=(), **options):
    """Waveforms of a 10 MHz clock, its inputs and the outputs, with TEST at each code's level."""
    period, step = 100e-9, 2e-9
    trst_n = [0 if k < 2 or k in reset else 1 for k in range(cycles)]
    tstart = [1 if any(s <= k < s + 3 for s in starts) else 0 for k in range(cycles)]
    outputs = sequencer(trst_n, tstart, **options)
    t = np.arange(0, cycles * period, step)
    cycle = np.minimum((t // period).astype(int), cycles - 1)
    edge = t - cycle * period

    # inputs change a quarter period after each rising edge, which falls at half the period
    signals = {"time": t, "tck": np.where(edge >= period / 2, HIGH, 0.0)}
    index = np.where(edge >= 3 * period / 4, np.minimum(cycle + 1, cycles - 1), cycle)
    signals["trst_n"] = HIGH * np.array(trst_n)[index]
    signals["tstart"] = HIGH * np.array(tstart)[index]

    # outputs change just after each rising edge
    after = np.where(edge >= period / 2 + 1e-9, cycle, cycle - 1)
    values = np.array([outputs[max(k, 0)] if k >= 0 else (0, 0, 0) for k in after])
    signals["ten"] = HIGH * values[:, 0]
    signals["d1"] = HIGH * (values[:, 1] >> 1)
    signals["d0"] = HIGH * (values[:, 1] & 1)
    signals["tstrobe"] = HIGH * values[:, 2]
    signals["test"] = np.where(values[:, 0] == 1, np.array(LEVELS)[values[:, 1]], 0.0)
    return signals


def run(signals):
    record = sequencer_check.sample_cycles(signals["time"], signals, HIGH / 2)
    return sequencer_check.check(record, LEVELS, 1e-3)


def test_good_sequences_pass():
    print("two starts, one inside a sequence: no failure")
    failures, summary = run(waveform())
    assert failures == []
    assert summary["complete"] == 2
    assert summary["strobes"] == 8


def test_reset_inside_a_sequence_passes():
    print("a reset cuts the second sequence")
    failures, summary = run(waveform(starts=(3, 50), reset=(60, 61)))
    assert failures == []
    assert summary["interrupted"] == 1


def test_early_strobe_fails():
    print("strobe in the seventh cycle of each level")
    failures, _ = run(waveform(strobe_cycle=6))
    assert len(failures) >= 8


def test_short_level_fails():
    print("each level held for 7 cycles")
    failures, _ = run(waveform(level_cycles=7))
    assert failures


def test_wrong_test_level_fails():
    print("TEST off by 5 mV at code 2")
    signals = waveform()
    signals["test"] = np.where(np.isclose(signals["test"], LEVELS[2]), LEVELS[2] + 5e-3, signals["test"])
    failures, _ = run(signals)
    assert any("code 2" in failure for failure in failures)


def test_missing_signal_fails():
    print("a waveform without TEST")
    signals = waveform()
    del signals["test"]
    with pytest.raises(MeasurementError):
        sequencer_check.sample_cycles(signals["time"], signals, HIGH / 2)


def test_short_waveform_fails():
    print("a waveform of ten cycles")
    signals = {name: value[:500] for name, value in waveform().items()}
    with pytest.raises(MeasurementError):
        sequencer_check.sample_cycles(signals["time"], signals, HIGH / 2)
