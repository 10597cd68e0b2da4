"""Channel model bench: transistor runs, fit, and the fitted Verilog-A model."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import compression, fitting, frequency, pam4, sequencer_check, stimulus
from .post import dc_gain_db
from .waveform import MeasurementError, check_scale, print_figure, read_columns

ROOT = Path(__file__).resolve().parent.parent
TONE_HZ = 1e9
STEP_START = 0.2e-9
TARGET_VPP = 0.75
SWING_TOLERANCE = 0.01
DRIVE_RUNS = 4
TEST_LOAD = 100e3
POLE_ERROR_DB = 1.0


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"${name} is not set; the model bench runs under signoff")
    return value


def _fill(template, values):
    text = (ROOT / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise MeasurementError(f"{template}: placeholders left unfilled: {' '.join(sorted(set(left)))}")
    return text


def run_ngspice(deck, folder, name):
    """Run one ngspice deck in folder, and fail on a non-zero exit or an error line in its log."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    print(f"running {name}", flush=True)
    with open(log, "w") as output:
        code = subprocess.call(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line
              or "timestep too small" in line]
    if code != 0 or errors:
        raise MeasurementError(f"{name}: ngspice exited {code}: " + "; ".join(errors[:3]))
    return text


def gain_sweeps(folder):
    """Small-signal DC gains against VGAIN from the sweeps at -2 and +2 mV EMF.

    Returns the VGAIN values, the gains from the pins and the gains from the EMF to OUTP.
    """
    names = ["emf", "vin", "gain_control", "outp"]
    low, high = (read_columns(folder / f"gain_{side}", names) for side in ("low", "high"))
    if len(low["outp"]) != len(high["outp"]) or len(low["outp"]) < 4 or not np.allclose(low["gain_control"], high["gain_control"]):
        raise MeasurementError("the two VGAIN sweeps differ or hold under 4 points")
    if np.any(high["vin"] == low["vin"]) or np.any(high["emf"] == low["emf"]):
        raise MeasurementError("the input does not move between the two VGAIN sweeps")
    rise = high["outp"] - low["outp"]
    return high["gain_control"], rise / (high["vin"] - low["vin"]), rise / (high["emf"] - low["emf"])


def level_points(folder):
    """The test-mode operating points of codes 0 to 3."""
    tables = [read_columns(folder / f"level{code >> 1}{code & 1}", ["pin_p", "pin_n", "outp", "test"])
              for code in range(4)]
    return {name: np.array([table[name][0] for table in tables]) for name in tables[0]}


def _complex(data, name):
    return data[f"{name}_re"] + 1j * data[f"{name}_im"]


# transistor runs
def transistor_runs(folder):
    values = {"HEADER": _environment("SIGNOFF_HEADER"), "NETLIST": _environment("SIGNOFF_NETLIST"),
              "ROOT": ROOT, "DIR": folder, "VDD": _environment("SIGNOFF_VDD"), "VDIG": _environment("SIGNOFF_VDIG")}
    run_ngspice(_fill("benches/model_transistors.spice", values), folder, "transistors")


def fit(folder):
    """Fit every model parameter to the transistor runs in folder."""
    vdd = float(_environment("SIGNOFF_VDD"))
    vdig = float(_environment("SIGNOFF_VDIG"))
    parameters = {"vgain_full": vdd, "v_logic": vdig}
    report = {}

    # read the input termination
    drive = read_columns(folder / "ac_drive.txt", ["frequency", "outp_re", "outp_im", "load_re", "load_im",
                                                   "anode_re", "anode_im", "vin_re", "vin_im", "pin_re", "pin_im",
                                                   "source_re", "source_im"])
    f = drive["frequency"]
    check_scale(f, "frequency", folder / "ac_drive.txt")
    pin = _complex(drive, "pin")
    admittance = (_complex(drive, "source") - pin) / 50 / pin
    low = f <= 5e9
    parameters["r_term"] = float(1 / np.mean(admittance[low].real))
    parameters["c_in"] = float(max(np.mean(admittance[low].imag / (2 * np.pi * f[low])), 0.0))
    rest = read_columns(folder / "rest.txt", ["pin_p", "pin_n", "outp"])
    parameters["i_base"] = float(max((vdd - np.mean([rest["pin_p"][0], rest["pin_n"][0]])) / parameters["r_term"], 0.0))

    # fit the output network
    load = read_columns(folder / "ac_load.txt", ["frequency", "outp_re", "outp_im", "load_re", "load_im"])
    if not np.allclose(load["frequency"], f):
        raise MeasurementError("the two AC runs differ in frequency")
    source_impedance = _complex(load, "outp") / (1 - _complex(load, "load"))
    network = fitting.fit_network(f, source_impedance)
    report["network_error_pct"] = network.pop("error_pct")
    parameters.update(network)

    # fit the poles to what the model's input divider and output network leave
    # The target is the transistors' OUTP over the model's own divider and network, loaded by the measured
    # bond wire and EAM, so that the poles also take up what the network fit missed.
    s = 2j * np.pi * f
    pins = 1 / (1 / parameters["r_term"] + s * parameters["c_in"])
    divider = pins / (pins + 50)
    load_impedance = _complex(drive, "outp") / _complex(drive, "load")
    pad = 1 / (s * network["c_pad"] + 1 / load_impedance)
    r_backterm, r_damping = network["r_backterm"], network["r_damping"]
    transfer = 1 / (r_backterm * ((1 + r_damping / pad) * (1 / r_backterm + s * network["c_collector"] + 1 / r_damping)
                                  - 1 / r_damping))
    response = _complex(drive, "outp") / (divider * transfer)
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


def write_logic(folder, text=None):
    """Write the sequencer's drive of the model: held in reset unless text gives it."""
    default = "* data mode\nvten ten 0 0\nvd0 d0 0 0\nvd1 d1 0 0\n"
    (folder / "logic.spice").write_text(text if text is not None else default)


def write_parameters(folder, parameters):
    """Write the fitted model card for this run only, and compile the model beside it."""
    lines = ["* fitted in this run by measure/model_bench.py", ".model eam_fitted eam_driver"]
    lines += [f"+ {name}={value:.9g}" for name, value in sorted(parameters.items())]
    (folder / "model_parameters.spice").write_text("\n".join(lines) + "\n")
    print("compiling model/eam_driver.va", flush=True)
    result = subprocess.run(["openvaf", str(ROOT / "model" / "eam_driver.va"), "-o", str(folder / "eam_driver.osdi")],
                            capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "eam_driver.osdi").is_file():
        raise MeasurementError("openvaf failed: " + (result.stderr or result.stdout)[-400:])


def model_values(folder, drive, analysis):
    return {"ROOT": ROOT, "DIR": folder, "VDD": _environment("SIGNOFF_VDD"), "VCCO": _environment("SIGNOFF_VCCO"),
            "VDIG": _environment("SIGNOFF_VDIG"), "DRIVE": f"{drive:.9g}", "ANALYSIS": analysis}


def write_pattern(folder, sequence=None):
    """Write the unit PAM4 source of sequence, or a flat one."""
    if sequence is None:
        lines = ["vpattern pattern 0 0"]
    else:
        points = stimulus.pwl_points(sequence)
        lines = ["vpattern pattern 0 pwl("] + [f"+ {time * 1e12:.3f}p {level:.6f}" for time, level in points] + ["+ )"]
    (folder / "pattern.spice").write_text("* unit PAM4 pattern, written by measure/model_bench.py\n" + "\n".join(lines) + "\n")


# model runs
def model_bandwidth(folder):
    write_pattern(folder)
    write_logic(folder)
    analysis = "\n".join(["dc vdif -2m 2m 2m", "let veam = v(anode)-v(eam)", f"wrdata {folder}/model_dc.txt veam",
                          "ac dec 40 1e6 1e11", "let gain_db = db(mag(v(anode)-v(eam)) + 1e-15)",
                          f"wrdata {folder}/model_ac.txt gain_db"])
    run_ngspice(_fill("benches/model_channel.spice", model_values(folder, 0, analysis)), folder, "model_ac")
    data = read_columns(folder / "model_ac.txt", ["frequency", "gain_db"])
    reference = dc_gain_db(folder / "model_dc.txt")
    gains = data["gain_db"] - data["gain_db"][0] + reference
    return frequency.response(data["frequency"], gains, 1e6)["bw_hz"]


def transistor_bandwidth(folder):
    """Bandwidth of the transistors from the same runs as the ac bench: 1 MHz from the DC sweep, AC from 1 GHz."""
    controls, _, emf_gains = gain_sweeps(folder)
    reference = 20 * np.log10(abs(emf_gains[int(np.argmax(controls))]))
    drive = read_columns(folder / "ac_drive.txt", ["frequency", "anode_re", "anode_im"])
    frequencies = np.concatenate([[1e6], drive["frequency"]])
    gains = np.concatenate([[reference], 20 * np.log10(np.abs(_complex(drive, "anode")))])
    return frequency.response(frequencies, gains, 1e6)["bw_hz"]


def model_pam4(folder, parameters):
    """Ratio of level mismatch of the model on PRBS13Q at 750 mVpp, 10 mA; the drive is searched by count."""
    sequence = pam4.prbs13q_symbols()
    write_pattern(folder, sequence)
    write_logic(folder)
    stop = stimulus.START + len(sequence) / pam4.BAUD
    analysis = "\n".join([f"tran 1p {stop:.6g} 0 2p", "let veam = v(anode)-v(eam)",
                          f"wrdata {folder}/model_pam4.txt veam"])
    # start from the drive whose outer levels reach the target through the limiter
    divider = parameters["r_term"] / (parameters["r_term"] + 50)
    outer = brentq(lambda u: fitting.limiter(u, parameters["saturation"], parameters["sharpness"]) - TARGET_VPP / 2,
                   0, 10 * parameters["saturation"])
    drive = outer / abs(parameters["gain"] * divider)
    tried = []
    for run in range(DRIVE_RUNS):
        run_ngspice(_fill("benches/model_channel.spice", model_values(folder, drive, analysis)),
                    folder, f"model_pam4_{run}")
        data = read_columns(folder / "model_pam4.txt", ["time", "veam"])
        check_scale(data["time"], "time", folder / "model_pam4.txt")
        result = pam4.analyse(data["time"], data["veam"], sequence, stimulus.START, skip=32)
        swing = abs(result["levels"][3] - result["levels"][0])
        print(f"model PRBS13Q run {run}: drive {2 * drive * 1e3:.1f} mVppd EMF, {swing * 1e3:.1f} mVpp, "
              f"ratio of level mismatch {result['rlm']:.4f}", flush=True)
        tried.append((drive, swing))
        if abs(swing / TARGET_VPP - 1) <= SWING_TOLERANCE:
            return result, swing, drive, data
        if len(tried) >= 2:
            (d0, s0), (d1, s1) = tried[-2], tried[-1]
            drive = d1 + (TARGET_VPP - s1) * (d1 - d0) / (s1 - s0)
        else:
            drive *= TARGET_VPP / swing
    raise MeasurementError(f"the model's swing did not reach {TARGET_VPP} Vpp within 1% in {DRIVE_RUNS} runs")


SEQUENCER_LOGIC = """* tester: reset, four starts, and a clock that slows from 10 MHz to 1 MHz
* The second start falls inside the first sequence, and a reset cuts the third.
vrst trst_n 0 pwl(0 0 0.25u 0 0.251u {vdig} 5u {vdig} 5.001u 0 5.2u 0 5.201u {vdig})
vstart tstart 0 pwl(0 0 0.42u 0 0.421u {vdig} 0.7u {vdig} 0.701u 0 1.52u 0 1.521u {vdig} 1.8u {vdig} 1.801u 0
+ 4.02u 0 4.021u {vdig} 4.3u {vdig} 4.301u 0 7.02u 0 7.021u {vdig} 9.5u {vdig} 9.501u 0)
vfast fast 0 pulse(0 {vdig} 50n 1n 1n 49n 100n)
vslow slow 0 pulse(0 {vdig} 6.5u 1n 1n 499n 1u)
bclock tck 0 v = time < 6.23u ? v(fast) : v(slow)

* sequencer in Icarus
abridge_in [tck trst_n tstart] [dtck dtrst dstart] tester_in
.model tester_in adc_bridge(in_low={0.5*vdig} in_high={0.5*vdig} rise_delay=10p fall_delay=10p)
asequencer [dtck dtrst dstart] [dten dcode1 dcode0 dstrobe] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["@VVP@"]
abridge_out [dten dcode1 dcode0 dstrobe] [ten d1 d0 tstrobe] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdig} t_rise=1n t_fall=1n)
rstrobe tstrobe 0 1meg
"""
SEQUENCER_STOP = 41e-6
OPEN_INPUTS = ["* the tester leaves the inputs open", "alter rsp = 1e9", "alter rsn = 1e9"]
EXPECTED_RUNS = {"complete": 2, "slow": 1, "interrupted": 1, "strobes": 9}


def sequencer_bench(folder):
    """Self-checking run of the sequencer in Icarus around the model fitted at this corner; prints failures."""
    transistor_runs(folder)
    parameters, report, _ = fit(folder)
    print(f"fit: levels_test_error_mv {report['levels_test_error_mv']:.4g}")
    write_parameters(folder, parameters)

    # compile the sequencer
    image = folder / "sequencer.vvp"
    print("compiling rtl/sequencer.sv", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "sequencer.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise MeasurementError("iverilog failed: " + (result.stderr or result.stdout)[-400:])

    # read the settled TEST of each code from the model
    write_pattern(folder)
    write_logic(folder, "* test mode, codes swept\nvten ten 0 {vdig}\nvd0 d0 0 0\nvd1 d1 0 0\n")
    analysis = "\n".join([f"let high = {_environment('SIGNOFF_VDIG')}", "alter ieam dc = 0", *OPEN_INPUTS,
                          "dc vd0 0 $&high $&high vd1 0 $&high $&high", "let test = v(test)",
                          f"wrdata {folder}/model_levels.txt test"])
    run_ngspice(_fill("benches/model_channel.spice", model_values(folder, 0, analysis)), folder, "model_levels")
    expected = read_columns(folder / "model_levels.txt", ["test"])["test"]
    if len(expected) != 4:
        raise MeasurementError(f"the model's levels run gave {len(expected)} codes, not 4")
    tolerance = 0.01 * abs(expected[3] - expected[0]) / 3
    print("model TEST by code: " + ", ".join(f"{value:.5f} V" for value in expected)
          + f"; tolerance at a strobe {tolerance * 1e3:.3f} mV")

    # run the tester sequence
    write_logic(folder, SEQUENCER_LOGIC.replace("@VVP@", str(image)))
    analysis = "\n".join(["alter ieam dc = 0", *OPEN_INPUTS, f"tran 2n {SEQUENCER_STOP:.6g} 0 20n",
                          f"wrdata {folder}/sequence.txt tck trst_n tstart ten d1 d0 tstrobe test"])
    run_ngspice(_fill("benches/model_channel.spice", model_values(folder, 0, analysis)), folder, "sequence")
    names = ["time", "tck", "trst_n", "tstart", "ten", "d1", "d0", "tstrobe", "test"]
    signals = read_columns(folder / "sequence.txt", names)
    record = sequencer_check.sample_cycles(signals["time"], signals, float(_environment("SIGNOFF_VDIG")) / 2)
    failures, summary = sequencer_check.check(record, expected, tolerance)
    for name, count in EXPECTED_RUNS.items():
        if summary[name] != count:
            failures.append(f"{summary[name]} {name} sequences or strobes, {count} expected")
    for failure in failures:
        print(f"failure: {failure}")
    print(f"sequences: {summary['complete']} complete ({summary['slow']} at 1 MHz), {summary['interrupted']} cut by "
          f"reset, {summary['strobes']} strobes; TEST from the model")
    print_figure("failures", len(failures))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sequencer", action="store_true", help="run the sequencer's self-checking bench instead")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        if arguments.sequencer:
            sequencer_bench(folder)
            return 0
        transistor_runs(folder)
        parameters, report, _ = fit(folder)
        for name, value in report.items():
            print(f"fit: {name} {value:.4g}")
        write_parameters(folder, parameters)

        # compare bandwidths at this corner
        model_bw = model_bandwidth(folder)
        transistor_bw = transistor_bandwidth(folder)
        print(f"bandwidth: transistors {transistor_bw / 1e9:.2f} GHz (extracted core), model {model_bw / 1e9:.2f} GHz")
        print_figure("transistor_bw_ghz", transistor_bw / 1e9)
        print_figure("model_bw_ghz", model_bw / 1e9)
        print_figure("bw_error_pct", 100 * abs(model_bw / transistor_bw - 1))

        # run the long pattern on the model
        result, swing, drive, _ = model_pam4(folder, parameters)
        print("model PRBS13Q at 28 GBd, 10 mA: figures below are from the model")
        print_figure("model_swing_vpp", swing)
        print_figure("model_eye_mv", 1e3 * min(result["eyes"]))
        print_figure("rlm", result["rlm"])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
