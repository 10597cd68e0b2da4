"""Fit of the channel model to its transistor runs."""

import numpy as np

from . import compression, fitting, model_runs, pam4, stimulus
from .model_transistors import complex_column, environment, gain_sweeps, level_points, transistor_bandwidth
from .waveform import MeasurementError, check_scale, read_columns

TONE_HZ = 1e9
STEP_START = 0.2e-9
TEST_LOAD = 100e3
POLE_ERROR_DB = 1.0

# edge fit: fast time constants tried, sampling offsets in UI, weight of the level means
EDGE_TAUS = (8e-12, 11e-12, 16e-12, 22e-12)
EDGE_OFFSETS = (-0.3, -0.15, 0.0, 0.15, 0.3)
LEVEL_WEIGHT = 10
EDGE_TERMS = ("square_fast", "square_slow", "cube_fast", "cube_slow")


def fit(folder):
    """Fit every model parameter to the transistor runs in folder."""
    vdd = float(environment("SIGNOFF_VDD"))
    vdig = float(environment("SIGNOFF_VDIG"))
    parameters = {"vgain_full": vdd, "v_logic": vdig}
    report = {}

    # read the input termination
    drive = read_columns(folder / "ac_drive.txt", ["frequency", "outp_re", "outp_im", "load_re", "load_im",
                                                   "anode_re", "anode_im", "vin_re", "vin_im", "pin_re", "pin_im",
                                                   "source_re", "source_im"])
    f = drive["frequency"]
    check_scale(f, "frequency", folder / "ac_drive.txt")
    pin = complex_column(drive, "pin")
    admittance = (complex_column(drive, "source") - pin) / 50 / pin
    low = f <= 5e9
    parameters["r_term"] = float(1 / np.mean(admittance[low].real))
    parameters["c_in"] = float(max(np.mean(admittance[low].imag / (2 * np.pi * f[low])), 0.0))
    rest = read_columns(folder / "rest.txt", ["pin_p", "pin_n", "outp"])
    parameters["i_base"] = float(max((vdd - np.mean([rest["pin_p"][0], rest["pin_n"][0]])) / parameters["r_term"], 0.0))

    # fit the output network
    load = read_columns(folder / "ac_load.txt", ["frequency", "outp_re", "outp_im", "load_re", "load_im"])
    if not np.allclose(load["frequency"], f):
        raise MeasurementError("the two AC runs differ in frequency")
    source_impedance = complex_column(load, "outp") / (1 - complex_column(load, "load"))
    network = fitting.fit_network(f, source_impedance)
    report["network_error_pct"] = network.pop("error_pct")
    parameters.update(network)

    # fit the poles to what the model's input divider and output network leave
    # The target is the transistors' OUTP over the model's own divider and network, loaded by the measured
    # bond wire and EAM, so that the poles also take up what the network fit missed.
    s = 2j * np.pi * f
    pins = 1 / (1 / parameters["r_term"] + s * parameters["c_in"])
    divider = pins / (pins + 50)
    load_impedance = complex_column(drive, "outp") / complex_column(drive, "load")
    pad = 1 / (s * network["c_pad"] + 1 / load_impedance)
    r_backterm, r_damping = network["r_backterm"], network["r_damping"]
    transfer = 1 / (r_backterm * ((1 + r_damping / pad) * (1 / r_backterm + s * network["c_collector"] + 1 / r_damping)
                                  - 1 / r_damping))
    response = complex_column(drive, "outp") / (divider * transfer)
    poles = fitting.fit_poles(f, response, transistor_bandwidth(folder))
    poles["tau_real"] = max(poles["tau_real"], 1e-13)
    report["pole_error_db"] = poles.pop("error_db")
    if report["pole_error_db"] > POLE_ERROR_DB:
        raise MeasurementError(f"the pole fit misses the transistors by {report['pole_error_db']:.2f} dB")
    report["delay_ps"] = poles.pop("delay") * 1e12
    parameters.update(poles)

    # fit the self-heating step
    controls, dc_gains, emf_gains = gain_sweeps(folder)
    full = int(np.argmax(controls))
    if abs(controls[full] - vdd) > 1e-3 * vdd:
        raise MeasurementError(f"the VGAIN sweep ends at {controls[full]:.4g} V, not at VCC_FE")
    dc_gain = dc_gains[full]
    step = read_columns(folder / "step.txt", ["time", "vin", "outp"])
    thermal = fitting.fit_thermal_step(step["time"], step["vin"], step["outp"], STEP_START + 10e-12)
    parameters["thermal_tau"] = thermal["tau"]
    divider_dc = parameters["r_term"] / (parameters["r_term"] + 50)
    parameters["thermal_ratio"] = float(emf_gains[full] / (divider_dc * parameters["gain"]))
    if not 0.9 < parameters["thermal_ratio"] < 1.5:
        raise MeasurementError(f"the DC gain is {parameters['thermal_ratio']:.3f} times the isothermal gain")
    report["thermal_step_ratio"] = thermal["ratio"]
    report["thermal_error_pct"] = thermal["error_pct"]
    parameters.update(fitting.fit_gain_law(controls, dc_gains, vdd))

    # fit the compression from the stepped sine
    sine = read_columns(folder / "sine.txt", ["time", "amp", "vin", "outp"])
    check_scale(sine["time"], "time", folder / "sine.txt")
    inputs, outputs, seconds = [], [], []
    for _, stop in compression.steps(sine["time"], sine["amp"]):
        start = stop - 1 / TONE_HZ
        inputs.append(compression.tone_amplitude(sine["time"], sine["vin"], TONE_HZ, start, stop))
        first, second = compression.tone_and_second(sine["time"], sine["outp"], TONE_HZ, start, stop)
        outputs.append(first)
        seconds.append(second)
    gain_1ghz = abs(fitting.poles_response([TONE_HZ], parameters["gain"], parameters["tau_real"],
                                           parameters["tau_zero"], parameters["f1"], parameters["q1"],
                                           parameters["f2"], parameters["q2"])[0])
    squeeze = fitting.fit_compression(inputs, outputs, seconds, gain_1ghz)
    report["compression_error_db"] = squeeze.pop("error_db")
    parameters.update(squeeze)
    report["sine_steps"] = len(inputs)

    # fit the output level against photocurrent
    photo = read_columns(folder / "photo.txt", ["i-sweep", "outp"])
    square, linear, level = fitting.fit_line(photo["i-sweep"], photo["outp"], 2)
    parameters["v_rest"] = float(level)
    parameters["shift_linear"] = float(linear - network["r_backterm"] - network["r_damping"])
    parameters["shift_square"] = float(square)

    # fit the test path
    # The DAC's levels are equivalent inputs that give the transistors' output level in each code through the
    # model, because the model has no common-mode path and the DAC moves the input common mode.
    levels = level_points(folder)
    equivalent = np.array([fitting.static_input(parameters, level) for level in levels["outp"]])
    report["levels_input_shift_mv"] = 1e3 * float(np.max(np.abs(equivalent - (levels["pin_p"] - levels["pin_n"]))))
    for code in range(4):
        common = (rest["pin_p"][0] - levels["pin_p"][code] + rest["pin_n"][0] - levels["pin_n"][code]) / parameters["r_term"]
        differential = (rest["pin_p"][0] - rest["pin_n"][0] - equivalent[code]) / parameters["r_term"]
        parameters[f"dac_p{code}"] = float((common + differential) / 2)
        parameters[f"dac_n{code}"] = float((common - differential) / 2)
    low, high = (read_columns(folder / f"follower{current}", ["test"])["test"][0] for current in ("-5u", "5u"))
    if low == high:
        raise MeasurementError("TEST does not move with the probe current")
    slope = abs(high - low) / 10e-6
    parameters["r_follower"] = float(1 / (1 / slope - 1 / TEST_LOAD))

    # fit the tap and follower unloaded, since the model's follower drives the same load
    unloaded = levels["test"] * (1 + parameters["r_follower"] / TEST_LOAD)
    parameters["tap_gain"], parameters["tap_offset"] = map(float, fitting.fit_line(levels["outp"], unloaded))
    test_model = (parameters["tap_offset"] + parameters["tap_gain"] * levels["outp"]) / (1 + parameters["r_follower"] / TEST_LOAD)
    report["levels_test_error_mv"] = 1e3 * float(np.max(np.abs(test_model - levels["test"])))
    report["dc_gain"] = dc_gain
    return parameters, report, {"expected_test": test_model, "levels": levels}


def fit_edges(folder, parameters, report, transistors, drive, sequence, read):
    """Fit the compression on edges to the transistors' run on the short pattern.

    transistors holds the time and EAM voltage of that run at the peak EMF drive, and read the indices of the
    symbols that the fit reads. The terms move the model's output linearly, so one model run with each coefficient
    at one gives the least-squares fit at each time constant tried. Returns the updated parameters, and the time
    and EAM voltage of the fitted model on the pattern.
    """
    stop = model_runs.stop_time(sequence)
    end = read[-1] + 1
    phase = pam4.analyse(*transistors, sequence[:end], stimulus.START, skip=read[0], max_delay_ui=2)["delay"]

    # compare at the transistors' sampling phase, the model earlier by the bulk delay that it leaves out
    def features(t, v, delay):
        samples, means = fitting.pattern_features(t, v, sequence, read, stimulus.START, delay, EDGE_OFFSETS)
        return np.concatenate([samples.ravel(), LEVEL_WEIGHT * means.ravel()])

    target = features(*transistors, phase)
    shifted = phase - report["delay_ps"] * 1e-12

    def response(extra, name):
        model_runs.write_card(folder, dict(parameters, **extra))
        return features(*model_runs.run_pattern(folder, drive, stop, name), shifted)

    # fit the coefficients at each time constant, the slow one twice the fast
    base = response({}, "edge_base")
    best = None
    for tau in EDGE_TAUS:
        times = {"edge_tau_fast": tau, "edge_tau_slow": 2 * tau}
        responses = [response(dict(times, **{term: 1.0}), f"edge_{term}_{tau * 1e12:.0f}ps") for term in EDGE_TERMS]
        coefficients, rms = fitting.fit_terms(target, base, responses)
        print(f"edge fit at {tau * 1e12:.0f} ps: " + ", ".join(f"{term} {c:.4g}" for term, c in zip(EDGE_TERMS, coefficients))
              + f"; rms {rms * 1e3:.2f} mV", flush=True)
        if best is None or rms < best[0]:
            best = (rms, times, coefficients)
    _, times, coefficients = best
    fitted = dict(parameters, **times, **dict(zip(EDGE_TERMS, coefficients)))

    # read the fitted model's miss on the samples alone
    model_runs.write_card(folder, fitted)
    waveform = model_runs.run_pattern(folder, drive, stop, "edge_fitted")
    model = features(*waveform, shifted)
    samples = len(read) * len(EDGE_OFFSETS)
    report["edge_tau_ps"] = times["edge_tau_fast"] * 1e12
    report["edge_error_mv"] = 1e3 * float(np.sqrt(np.mean((model[:samples] - target[:samples]) ** 2)))
    return fitted, waveform
