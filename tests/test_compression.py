import numpy as np
import pytest

from measure import compression
from measure.waveform import MeasurementError

TONE = 1e9


def stepped(amplitudes, transfer, step=4e-9, dt=2e-12):
    """A 1 GHz sine stepped in amplitude through a memoryless transfer."""
    t = np.arange(0, step * len(amplitudes), dt)
    control = np.array(amplitudes)[np.minimum((t // step).astype(int), len(amplitudes) - 1)]
    vin = control * np.sin(2 * np.pi * TONE * t)
    return t, control, vin, transfer(vin)


def test_tanh_known_answer():
    print("P1dB of 0.5*tanh(2x)")
    # 0.5*tanh(2x): the first harmonic falls 1 dB at an input amplitude of 0.3563, output 0.6352 Vpp
    amplitudes = np.geomspace(0.02, 0.8, 24)
    t, control, vin, vout = stepped(amplitudes, lambda x: 0.5 * np.tanh(2 * x))
    value, rows = compression.p1db(t, control, vin, vout, TONE)
    assert value == pytest.approx(0.6352, rel=0.005)
    assert rows[0][2] == pytest.approx(0.0)


def test_inverting_transfer_same_answer():
    print("P1dB of an inverting stage")
    amplitudes = np.geomspace(0.02, 0.8, 24)
    t, control, vin, vout = stepped(amplitudes, lambda x: -0.5 * np.tanh(2 * x) + 2.6)
    value, _ = compression.p1db(t, control, vin, vout, TONE)
    assert value == pytest.approx(0.6352, rel=0.005)


def test_steps_in_falling_order():
    print("P1dB with the steps given from large to small")
    amplitudes = np.geomspace(0.8, 0.02, 24)
    t, control, vin, vout = stepped(amplitudes, lambda x: 0.5 * np.tanh(2 * x))
    value, _ = compression.p1db(t, control, vin, vout, TONE)
    assert value == pytest.approx(0.6352, rel=0.005)


def test_linear_stage_fails():
    amplitudes = np.geomspace(0.02, 0.8, 10)
    t, control, vin, vout = stepped(amplitudes, lambda x: 3 * x)
    with pytest.raises(MeasurementError, match="compresses only"):
        compression.p1db(t, control, vin, vout, TONE)


def test_truncated_run_fails():
    amplitudes = np.geomspace(0.02, 0.8, 10)
    t, control, vin, vout = stepped(amplitudes, lambda x: np.tanh(x))
    keep = t < 6e-9
    with pytest.raises(MeasurementError, match="steps"):
        compression.p1db(t[keep], control[keep], vin[keep], vout[keep], TONE)


def test_missing_run_fails():
    with pytest.raises(MeasurementError):
        compression.p1db([], [], [], [], TONE)
