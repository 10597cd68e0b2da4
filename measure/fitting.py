"""Fits of the channel model's parameters to transistor runs."""

import numpy as np
from scipy.optimize import brentq, least_squares

from .pam4 import BAUD
from .waveform import MeasurementError


def _checked(frequency, values, what):
    frequency = np.asarray(frequency, float)
    values = np.asarray(values, complex)
    if frequency.shape != values.shape or len(frequency) < 8:
        raise MeasurementError(f"{what}: frequency and data differ in length or hold under 8 points")
    if not np.all(np.diff(frequency) > 0):
        raise MeasurementError(f"{what}: the frequency axis does not rise strictly")
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise MeasurementError(f"{what}: the data hold zero, nan or inf")
    return frequency, values


def network_impedance(frequency, r_backterm, c_collector, r_damping, c_pad):
    """Impedance at the pad of the back-termination and collector capacitance behind the damping resistor, with the pad capacitance."""
    s = 2j * np.pi * np.asarray(frequency, float)
    collector = r_backterm / (1 + s * r_backterm * c_collector)
    return 1 / (1 / (collector + r_damping) + s * c_pad)


def fit_network(frequency, impedance):
    """Fit r_backterm, c_collector, r_damping and c_pad to the source impedance at the pad."""
    frequency, impedance = _checked(frequency, impedance, "output impedance")

    # fit in log space, relative error
    def residual(p):
        model = network_impedance(frequency, *np.exp(p))
        error = (model - impedance) / np.abs(impedance)
        return np.concatenate([error.real, error.imag])

    best = None
    for guess in ([30, 150e-15, 12, 40e-15], [40, 50e-15, 5, 100e-15], [20, 300e-15, 20, 20e-15]):
        result = least_squares(residual, np.log(guess), method="lm")
        if best is None or result.cost < best.cost:
            best = result
    names = ["r_backterm", "c_collector", "r_damping", "c_pad"]
    fitted = dict(zip(names, np.exp(best.x)))
    fitted["error_pct"] = 100 * float(np.max(np.abs(residual(best.x))))
    return fitted


def poles_response(frequency, gain, tau_real, tau_zero, f1, q1, f2, q2, delay=0.0):
    """Response of the model's linear path above the thermal corner: a real pole with its zero and two complex pairs."""
    s = 2j * np.pi * np.asarray(frequency, float)
    pair1 = (s / (2 * np.pi * f1)) ** 2 + s / (2 * np.pi * f1 * q1) + 1
    pair2 = (s / (2 * np.pi * f2)) ** 2 + s / (2 * np.pi * f2 * q2) + 1
    return gain * (1 + s * tau_zero) / ((1 + s * tau_real) * pair1 * pair2) * np.exp(-s * delay)


def fit_poles(frequency, response, edge_hz=None):
    """Fit gain, tau_real, tau_zero, f1, q1, f2, q2 and a bulk delay to a complex response.

    The delay is fitted so that the poles do not have to mimic it; the model leaves it out. The fit weighs
    5 to 50 GHz three times, and 0.6 to 1.4 times edge_hz ten times.
    """
    frequency, response = _checked(frequency, response, "channel response")
    sign = 1.0 if response[0].real >= 0 else -1.0

    def unpack(p):
        gain, tau_real, tau_zero, f1, q1, f2, q2 = np.exp(p[:7])
        return sign * gain, tau_real, tau_zero, f1, q1, f2, q2, p[7] * 1e-12

    # weigh the band and its edge
    weight = np.where((frequency >= 5e9) & (frequency <= 50e9), 3.0, 1.0)
    if edge_hz:
        weight[(frequency >= 0.6 * edge_hz) & (frequency <= 1.4 * edge_hz)] = 10.0

    def residual(p):
        error = weight * (poles_response(frequency, *unpack(p)) - response) / np.abs(response)
        return np.concatenate([error.real, error.imag])

    # start from a grid of pole placements, since the fit has shallow wrong minima
    # A short run from each start picks the three best, which then run to convergence.
    magnitude = np.abs(response[0])
    trials = []
    for f1 in (15e9, 25e9, 40e9):
        for f2 in (50e9, 90e9, 150e9):
            for zero in (3e-12, 10e-12):
                start = np.concatenate([np.log([magnitude, zero / 2, zero, f1, 0.8, f2, 0.8]), [0.0]])
                try:
                    trials.append(least_squares(residual, start, method="trf", max_nfev=40))
                except ValueError:
                    continue
    best = None
    for trial in sorted(trials, key=lambda result: result.cost)[:3]:
        result = least_squares(residual, trial.x, method="trf", max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    if best is None:
        raise MeasurementError("the pole fit did not start from any guess")
    gain, tau_real, tau_zero, f1, q1, f2, q2, delay = unpack(best.x)
    fitted = {"gain": gain, "tau_real": tau_real, "tau_zero": tau_zero, "f1": f1, "q1": q1, "f2": f2, "q2": q2,
              "delay": delay}
    model = poles_response(frequency, *unpack(best.x))
    fitted["error_db"] = float(np.max(np.abs(20 * np.log10(np.abs(model) / np.abs(response)))))
    return fitted


def fit_thermal_step(t, vin, vout, start, settle=1e-9):
    """Time constant of the self-heating step and the ratio of its final value to the isothermal one.

    The input steps at start. After settle, the output is fitted to a + b exp(-(t - start)/tau).
    """
    t, vin, vout = (np.asarray(a, float) for a in (t, vin, vout))
    if len(t) < 32 or not np.all(np.diff(t) > 0) or t[-1] < start + 10 * settle:
        raise MeasurementError("the step waveform is short or its time axis does not rise strictly")
    before = t < start
    if before.sum() < 2:
        raise MeasurementError("the step waveform holds no rest before the step")
    step_in = vin[-1] - vin[before].mean()
    if abs(step_in) < 1e-6:
        raise MeasurementError("the input does not step")
    response = (vout - vout[before].mean()) / step_in
    keep = t >= start + settle
    x, y = t[keep] - start, response[keep]

    def residual(p):
        a, b, log_tau = p
        return a + b * np.exp(-x / np.exp(log_tau)) - y

    result = least_squares(residual, [y[-1], y[0] - y[-1], np.log(5e-9)], method="lm")
    a, b, log_tau = result.x
    tau = float(np.exp(log_tau))
    if not 1e-11 < tau < 10 * x[-1]:
        raise MeasurementError(f"the thermal time constant {tau:g} s lies outside the run")
    return {"tau": tau, "final": float(a), "isothermal": float(a + b), "ratio": float(a / (a + b)),
            "error_pct": 100 * float(np.max(np.abs(residual(result.x)))) / abs(a)}


def limiter(u, saturation, sharpness):
    """Odd part of the model's compression."""
    return u / (1 + (u * u / saturation ** 2) ** (sharpness / 2)) ** (1 / sharpness)


def compressed(u, saturation, sharpness, even):
    """The model's compression: the limiter with its even-order share."""
    odd = limiter(u, saturation, sharpness)
    return odd + even * odd * odd / saturation


def static_output(parameters, vin):
    """OUTP of the model at DC for the pin voltage vin, no photocurrent, full VGAIN."""
    u = parameters["gain"] * parameters["thermal_ratio"] * np.asarray(vin, float)
    return parameters["v_rest"] + compressed(u, parameters["saturation"], parameters["sharpness"], parameters["even"])


def static_input(parameters, level):
    """Pin voltage that gives OUTP at level through the model at DC."""
    grid = np.linspace(-2, 2, 4001) / abs(parameters["gain"] * parameters["thermal_ratio"])
    above = static_output(parameters, grid) > level
    crossing = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossing) != 1:
        raise MeasurementError(f"the model reaches OUTP {level:.3f} V {len(crossing)} times, not once")
    k = crossing[0]
    return float(brentq(lambda v: static_output(parameters, v) - level, grid[k], grid[k + 1]))


def _harmonics(amplitude, saturation, sharpness, even, points=256):
    theta = 2 * np.pi * np.arange(points) / points
    y = compressed(amplitude * np.sin(theta), saturation, sharpness, even)
    first = 2 * np.mean(y * np.sin(theta))
    second = 2 * np.mean(y * np.cos(2 * theta))
    return first, second


def fit_compression(amplitude_in, amplitude_out, second_out, gain):
    """Fit saturation, sharpness and even to a stepped sine.

    amplitude_in holds the input amplitudes, amplitude_out the output fundamentals and second_out the output
    second harmonics in phase with cos(2 theta) of the fundamental's phase theta. gain is the model's small-signal
    gain from the input to the limiter, so that the limiter sees gain times amplitude_in. The output is taken
    at the smallest step's gain.
    """
    a_in, a_out, b_out = (np.asarray(v, float) for v in (amplitude_in, amplitude_out, second_out))
    if not (len(a_in) == len(a_out) == len(b_out)) or len(a_in) < 4:
        raise MeasurementError("the compression fit needs at least four steps of equal-length data")
    if np.any(a_in <= 0) or np.any(a_out <= 0):
        raise MeasurementError("an amplitude step holds no tone")
    order = np.argsort(a_in)
    a_in, a_out, b_out = a_in[order], a_out[order], b_out[order]
    u = abs(gain) * a_in
    measured = a_out / a_in / (a_out[0] / a_in[0])
    if measured.min() > 10 ** (-0.5 / 20):
        raise MeasurementError(f"the steps compress only {20 * np.log10(measured.min()):.2f} dB, too little to fit")

    def relative(saturation, sharpness):
        first = np.array([_harmonics(a, saturation, sharpness, 0.0)[0] for a in u])
        return first / u / (first[0] / u[0])

    def residual(p):
        return 20 * np.log10(relative(np.exp(p[0]), 1 + np.exp(p[1])) / measured)

    best = None
    for saturation in (0.5, 1.0, 2.0):
        for sharpness in (1.0, 3.0):
            result = least_squares(residual, [np.log(saturation * u[-1]), np.log(sharpness)], method="lm")
            if best is None or result.cost < best.cost:
                best = result
    saturation, sharpness = float(np.exp(best.x[0])), float(1 + np.exp(best.x[1]))

    # even share from the second harmonic, scaled to the output
    scale = a_out[0] / u[0]
    unit = np.array([_harmonics(a, saturation, sharpness, 1.0)[1] for a in u]) * scale
    even = float(np.dot(unit, b_out) / np.dot(unit, unit))
    return {"saturation": saturation, "sharpness": sharpness, "even": even,
            "error_db": float(np.max(np.abs(residual(best.x))))}


def fit_gain_law(control, gains, full):
    """Cubic in (control/full - 1) of gains over the gain at full, through 1 at full."""
    control, gains = np.asarray(control, float), np.asarray(gains, float)
    if len(control) != len(gains) or len(control) < 4:
        raise MeasurementError("the gain law needs at least four control values")
    at_full = np.argmin(np.abs(control - full))
    if abs(control[at_full] - full) > 1e-3 * full:
        raise MeasurementError("the gain sweep does not reach the full control value")
    x = control / full - 1
    y = gains / gains[at_full] - 1
    basis = np.column_stack([x, x ** 2, x ** 3])
    coefficients = np.linalg.lstsq(basis, y, rcond=None)[0]
    return {f"law{k + 1}": float(c) for k, c in enumerate(coefficients)}


def fit_line(x, y, degree=1):
    """Polynomial coefficients, highest first, with a check that the points are distinct."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(np.unique(x)) <= degree:
        raise MeasurementError(f"a fit of degree {degree} needs more distinct points than {len(np.unique(x))}")
    return np.polyfit(x, y, degree)


def pattern_features(t, v, sequence, read, start, delay, offsets, baud=BAUD):
    """Samples of a PAM4 waveform around the symbol centres, and the mean of each level at each offset.

    Symbol n of sequence is launched at start + n/baud, and read holds the indices of the symbols that count.
    Returns the samples at start + delay + (n + 0.5 + offset)/baud, one row an offset, and the mean sample of each
    of the four levels, one row an offset.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    sequence, read = np.asarray(sequence), np.asarray(read)
    if len(t) != len(v) or len(t) < 16 or not np.all(np.diff(t) > 0) or not np.all(np.isfinite(v)):
        raise MeasurementError("the waveform is short, garbled or its time axis does not rise strictly")
    levels = [sequence[read] == k for k in range(4)]
    if not all(level.any() for level in levels):
        raise MeasurementError("a PAM4 level never occurs in the symbols read")
    samples = []
    for offset in offsets:
        times = start + delay + (read + 0.5 + offset) / baud
        if times[0] < t[0] or times[-1] > t[-1]:
            raise MeasurementError("the waveform does not cover every symbol read")
        samples.append(np.interp(times, t, v))
    samples = np.array(samples)
    return samples, np.array([[row[level].mean() for level in levels] for row in samples])


def fit_terms(target, base, responses):
    """Coefficients of terms whose effect on the output is linear in them.

    base is the output with every coefficient at zero and responses[k] the output with coefficient k at one. Returns
    the coefficients that bring the output closest to target in least squares, and the rms of what is left.
    """
    target, base = np.asarray(target, float), np.asarray(base, float)
    responses = [np.asarray(response, float) for response in responses]
    if not responses or any(response.shape != base.shape for response in responses) or target.shape != base.shape:
        raise MeasurementError("the term fit needs responses of the same length as its target")
    if len(target) <= len(responses):
        raise MeasurementError("the term fit has no more points than terms")
    if not all(np.all(np.isfinite(a)) for a in [target, base, *responses]):
        raise MeasurementError("the term fit data hold nan or inf")
    columns = np.column_stack([response - base for response in responses])
    if np.any(np.max(np.abs(columns), axis=0) == 0):
        raise MeasurementError("a term does not move the output")
    coefficients, *_ = np.linalg.lstsq(columns, target - base, rcond=None)
    rest = target - base - columns @ coefficients
    return [float(c) for c in coefficients], float(np.sqrt(np.mean(rest ** 2)))
