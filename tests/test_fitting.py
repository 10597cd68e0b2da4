import numpy as np
import pytest

from measure import compression, fitting, model_bench, pam4, stimulus
from measure.waveform import MeasurementError

FREQUENCY = np.logspace(9, 11, 81)
POLES = {"gain": -2.9, "tau_real": 3e-12, "tau_zero": 8e-12, "f1": 40e9, "q1": 0.8, "f2": 22e9, "q2": 0.6}


def test_pole_fit_known_answer():
    print("pole fit of a known response with a 12 ps delay")
    response = fitting.poles_response(FREQUENCY, **POLES, delay=12e-12)
    fitted = fitting.fit_poles(FREQUENCY, response)
    assert fitted["gain"] == pytest.approx(POLES["gain"], rel=0.01)
    assert fitted["delay"] == pytest.approx(12e-12, abs=0.5e-12)
    assert fitted["error_db"] < 0.05

    # the zero stays the zero, and the pairs are the pairs
    assert fitted["tau_zero"] == pytest.approx(POLES["tau_zero"], rel=0.05)
    assert fitted["tau_real"] == pytest.approx(POLES["tau_real"], rel=0.05)
    assert sorted([fitted["f1"], fitted["f2"]]) == pytest.approx([22e9, 40e9], rel=0.05)


def test_pole_fit_swapped_pole_and_zero_differs():
    print("a response with the pole and zero swapped fits to other values")
    swapped = dict(POLES, tau_real=POLES["tau_zero"], tau_zero=POLES["tau_real"])
    fitted = fitting.fit_poles(FREQUENCY, fitting.poles_response(FREQUENCY, **swapped))
    assert fitted["tau_real"] == pytest.approx(8e-12, rel=0.05)
    assert fitted["tau_zero"] == pytest.approx(3e-12, rel=0.05)


def test_pole_fit_garbled_input_fails():
    print("pole fit of data holding nan, and of a short sweep")
    response = fitting.poles_response(FREQUENCY, **POLES)
    response[5] = np.nan
    with pytest.raises(MeasurementError):
        fitting.fit_poles(FREQUENCY, response)
    with pytest.raises(MeasurementError):
        fitting.fit_poles(FREQUENCY[:4], response[:4])


def test_network_fit_known_answer():
    print("output network fit of a known impedance")
    impedance = fitting.network_impedance(FREQUENCY, 30, 150e-15, 12, 40e-15)
    fitted = fitting.fit_network(FREQUENCY, impedance)
    assert fitted["r_backterm"] == pytest.approx(30, rel=0.01)
    assert fitted["r_damping"] == pytest.approx(12, rel=0.01)
    assert fitted["c_collector"] == pytest.approx(150e-15, rel=0.02)
    assert fitted["c_pad"] == pytest.approx(40e-15, rel=0.02)


def test_thermal_step_known_answer():
    print("thermal step of 6 ns with a final value 1.1 times the isothermal one")
    t = np.linspace(0, 60e-9, 3001)
    start = 0.2e-9
    vin = np.where(t >= start, 0.01, 0.0)
    after = np.clip(t - start, 0, None)
    vout = 3.0 + np.where(t >= start, 0.01 * 2.5 * (1.1 - 0.1 * np.exp(-after / 6e-9)), 0.0)
    fitted = fitting.fit_thermal_step(t, vin, vout, start)
    assert fitted["tau"] == pytest.approx(6e-9, rel=0.01)
    assert fitted["ratio"] == pytest.approx(1.1, rel=0.002)


def test_thermal_step_without_step_fails():
    print("thermal step whose input does not move")
    t = np.linspace(0, 60e-9, 3001)
    with pytest.raises(MeasurementError):
        fitting.fit_thermal_step(t, np.zeros_like(t), np.ones_like(t), 0.2e-9)


def test_compression_fit_known_answer():
    print("compression fit of a limiter with saturation 0.9 V, sharpness 2.6, even share 0.02")
    gain = 3.0
    amplitudes = np.array([0.05, 0.2, 0.35, 0.45, 0.55, 0.65, 0.75]) / gain
    outputs, seconds = [], []
    for amplitude in amplitudes:
        first, second = fitting._harmonics(gain * amplitude, 0.9, 2.6, 0.02)
        outputs.append(first)
        seconds.append(second)
    fitted = fitting.fit_compression(amplitudes, outputs, seconds, gain)
    assert fitted["saturation"] == pytest.approx(0.9, rel=0.02)
    assert fitted["sharpness"] == pytest.approx(2.6, rel=0.05)
    assert fitted["even"] == pytest.approx(0.02, rel=0.05)


def test_compression_fit_of_a_linear_stage_fails():
    print("compression fit of steps that do not compress")
    amplitudes = np.array([0.01, 0.05, 0.1, 0.2])
    with pytest.raises(MeasurementError):
        fitting.fit_compression(amplitudes, 2 * amplitudes, np.zeros(4), 2.0)


def test_gain_law_known_answer():
    print("gain law of a known cubic")
    control = np.array([0, 0.625, 1.25, 1.875, 2.5])
    x = control / 2.5 - 1
    gains = 3.0 * (1 + 0.9 * x - 0.2 * x ** 2 + 0.1 * x ** 3)
    law = fitting.fit_gain_law(control, gains, 2.5)
    assert [law["law1"], law["law2"], law["law3"]] == pytest.approx([0.9, -0.2, 0.1], abs=1e-6)


def test_prbs13q_period_and_balance():
    print("PRBS13Q: one period of 8191 symbols, 2048 of each level but one")
    bits = pam4.prbs13(2 * 8191)
    assert bits[:8191] == bits[8191:]
    symbols = pam4.prbs13q_symbols(lead=0)
    assert len(symbols) == 8191
    assert sorted(np.bincount(symbols)) == [2047, 2048, 2048, 2048]


def test_static_input_inverts_static_output():
    print("the model's DC input for a level gives that level back, and a level out of reach fails")
    parameters = {"gain": -2.9, "thermal_ratio": 1.1, "v_rest": 2.6, "saturation": 0.9, "sharpness": 2.6, "even": 0.02}
    for level in (2.2, 2.6, 3.0):
        vin = fitting.static_input(parameters, level)
        assert fitting.static_output(parameters, vin) == pytest.approx(level, abs=1e-9)
    assert fitting.static_input(parameters, 2.2) > 0
    with pytest.raises(MeasurementError):
        fitting.static_input(parameters, 4.0)


def test_tone_and_second_known_answer():
    print("fundamental of 0.3 V and a second harmonic of -0.02 V in cos 2 theta, at a phase of 0.7 rad")
    t = np.linspace(0, 4e-9, 4001)
    theta = 2 * np.pi * 1e9 * t + 0.7
    v = 1.0 + 0.3 * np.sin(theta) - 0.02 * np.cos(2 * theta)
    first, second = compression.tone_and_second(t, v, 1e9, 2e-9, 4e-9)
    assert first == pytest.approx(0.3, rel=1e-3)
    assert second == pytest.approx(-0.02, rel=1e-2)


def staircase(sequence, delay=0.0):
    """A unit PAM4 waveform of sequence with 20 ps edges, delayed."""
    points = stimulus.pwl_points(sequence)
    t = np.arange(0, stimulus.START + len(sequence) / pam4.BAUD, 0.25e-12)
    return t, np.interp(t - delay, [p[0] for p in points], [p[1] for p in points])


def test_pattern_features_known_answer():
    print("samples and level means of a unit staircase, read 0.1 UI either side of the centres, with a 5 ps delay")
    sequence = pam4.de_bruijn() * 2 + [0, 0]
    read = range(4, 32)
    t, v = staircase(sequence, delay=5e-12)
    samples, means = fitting.pattern_features(t, v, sequence, read, stimulus.START, 5e-12, (-0.1, 0.0, 0.1))
    unit = (2 * np.array(sequence)[list(read)] - 3) / 3
    assert samples.shape == (3, len(read))
    for row in samples:
        assert row == pytest.approx(unit, abs=1e-9)
    assert means == pytest.approx(np.tile([-1, -1 / 3, 1 / 3, 1], (3, 1)), abs=1e-9)


def test_pattern_features_short_or_incomplete_input_fails():
    print("features of a waveform that ends early, and of symbols that miss a level")
    sequence = pam4.de_bruijn() * 2 + [0, 0]
    t, v = staircase(sequence)
    with pytest.raises(MeasurementError):
        fitting.pattern_features(t[:len(t) // 2], v[:len(t) // 2], sequence, range(4, 32), stimulus.START, 0, (0,))
    with pytest.raises(MeasurementError):
        fitting.pattern_features(t, v, [0, 1, 2] * 11, range(4, 30), stimulus.START, 0, (0,))


def test_fit_terms_known_answer():
    print("coefficients 0.3, -0.7, 1.2 and 0.05 of four terms, with the base and each term as the fit sees them")
    x = np.linspace(0, 1, 200)
    base = 0.2 + np.sin(7 * x)
    columns = [np.cos(3 * x), x ** 2, np.sin(19 * x), np.exp(-x)]
    wanted = [0.3, -0.7, 1.2, 0.05]
    target = base + sum(c * column for c, column in zip(wanted, columns))
    coefficients, rms = fitting.fit_terms(target, base, [base + column for column in columns])
    assert coefficients == pytest.approx(wanted, abs=1e-9)
    assert rms < 1e-9


def test_fit_terms_garbled_input_fails():
    print("term fit with nan in the target, a term that moves nothing, and responses of another length")
    x = np.linspace(0, 1, 50)
    base, response = np.sin(x), np.sin(x) + x
    with pytest.raises(MeasurementError):
        fitting.fit_terms(np.where(x > 0.5, np.nan, base), base, [response])
    with pytest.raises(MeasurementError):
        fitting.fit_terms(base + x, base, [response, base])
    with pytest.raises(MeasurementError):
        fitting.fit_terms(base + x, base, [response[:-1]])


def test_short_pattern_holds_every_transition_twice():
    print("the model bench's short pattern: every one of the 16 transitions twice among the symbols read")
    sequence, read = model_bench.short_pattern()
    counts = {}
    for n in read:
        counts[(sequence[n - 1], sequence[n])] = counts.get((sequence[n - 1], sequence[n]), 0) + 1
    assert counts == {(a, b): 2 for a in range(4) for b in range(4)}
    assert len(sequence) <= 160
