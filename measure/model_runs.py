"""Runs of the fitted channel model."""

import subprocess

from scipy.optimize import brentq

from . import fitting, frequency, pam4, stimulus
from .model_transistors import ROOT, environment, fill, run_ngspice
from .post import dc_gain_db
from .waveform import MeasurementError, check_scale, read_columns

TARGET_VPP = 0.75
SWING_TOLERANCE = 0.01
DRIVE_RUNS = 4


def stop_time(sequence):
    """End of a run of sequence, half a symbol after its last PWL point.

    The transistors stalled with timestep too small at ss_cold when the run ended on that point.
    """
    return stimulus.START + (len(sequence) + 0.5) / pam4.BAUD


def write_logic(folder, text=None):
    """Write the sequencer's drive of the model: held in reset unless text gives it."""
    default = "* data mode\nvten ten 0 0\nvd0 d0 0 0\nvd1 d1 0 0\n"
    (folder / "logic.spice").write_text(text if text is not None else default)


def write_card(folder, parameters):
    """Write the fitted model card for this run only."""
    lines = ["* fitted in this run by the model bench (measure/model_fit.py)", ".model eam_fitted eam_driver"]
    lines += [f"+ {name}={value:.9g}" for name, value in sorted(parameters.items())]
    (folder / "model_parameters.spice").write_text("\n".join(lines) + "\n")


def compile_model(folder):
    print("compiling model/eam_driver.va", flush=True)
    result = subprocess.run(["openvaf", str(ROOT / "model" / "eam_driver.va"), "-o", str(folder / "eam_driver.osdi")],
                            capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "eam_driver.osdi").is_file():
        raise MeasurementError("openvaf failed: " + (result.stderr or result.stdout)[-400:])


def write_pattern(folder, sequence=None):
    """Write the unit PAM4 source of sequence, or a flat one."""
    if sequence is None:
        lines = ["vpattern pattern 0 0"]
    else:
        points = stimulus.pwl_points(sequence)
        lines = ["vpattern pattern 0 pwl("] + [f"+ {time * 1e12:.3f}p {level:.6f}" for time, level in points] + ["+ )"]
    (folder / "pattern.spice").write_text("* unit PAM4 pattern, written by the model bench\n" + "\n".join(lines) + "\n")


def model_values(folder, drive, analysis):
    return {"ROOT": ROOT, "DIR": folder, "VDD": environment("SIGNOFF_VDD"), "VCCO": environment("SIGNOFF_VCCO"),
            "VDIG": environment("SIGNOFF_VDIG"), "DRIVE": f"{drive:.9g}", "ANALYSIS": analysis}


def run_pattern(folder, drive, stop, name, step_ps=0.5, data=None):
    """The model on the pattern in folder/pattern.spice at a peak EMF of drive; returns time and EAM voltage.

    The deck and log take name, and the waveform data (name unless given).
    """
    data = data or name
    write_logic(folder)
    analysis = "\n".join([f"tran {step_ps / 2:g}p {stop:.6g} 0 {step_ps:g}p", "let veam = v(anode)-v(eam)",
                          f"wrdata {folder}/{data}.txt veam"])
    run_ngspice(fill("benches/model_channel.spice", model_values(folder, drive, analysis)), folder, name)
    columns = read_columns(folder / f"{data}.txt", ["time", "veam"])
    check_scale(columns["time"], "time", folder / f"{data}.txt")
    return columns["time"], columns["veam"]


def first_drive(parameters):
    """Peak EMF whose outer levels reach 750 mVpp through the model's limiter at DC."""
    divider = parameters["r_term"] / (parameters["r_term"] + 50)
    outer = brentq(lambda u: fitting.limiter(u, parameters["saturation"], parameters["sharpness"]) - TARGET_VPP / 2,
                   0, 10 * parameters["saturation"])
    return outer / abs(parameters["gain"] * divider)


def model_bandwidth(folder):
    write_pattern(folder)
    write_logic(folder)
    analysis = "\n".join(["dc vdif -2m 2m 2m", "let veam = v(anode)-v(eam)", f"wrdata {folder}/model_dc.txt veam",
                          "ac dec 40 1e6 1e11", "let gain_db = db(mag(v(anode)-v(eam)) + 1e-15)",
                          f"wrdata {folder}/model_ac.txt gain_db"])
    run_ngspice(fill("benches/model_channel.spice", model_values(folder, 0, analysis)), folder, "model_ac")
    data = read_columns(folder / "model_ac.txt", ["frequency", "gain_db"])
    reference = dc_gain_db(folder / "model_dc.txt")
    gains = data["gain_db"] - data["gain_db"][0] + reference
    return frequency.response(data["frequency"], gains, 1e6)["bw_hz"]


def swing_search(folder, drive, stop, name, read, step_ps=0.5):
    """Model runs by count until read gives outer levels within 1% of 750 mVpp; returns the last run's result and drive.

    read takes time and EAM voltage and returns the pam4.analyse result of the part that counts.
    """
    tried = []
    for run in range(DRIVE_RUNS):
        result = read(*run_pattern(folder, drive, stop, f"{name}_{run}", step_ps, data=name))
        swing = abs(result["levels"][3] - result["levels"][0])
        print(f"{name} run {run}: drive {2 * drive * 1e3:.1f} mVppd EMF, {swing * 1e3:.1f} mVpp, "
              f"ratio of level mismatch {result['rlm']:.4f}", flush=True)
        tried.append((drive, swing))
        if abs(swing / TARGET_VPP - 1) <= SWING_TOLERANCE:
            return result, drive
        if len(tried) >= 2:
            (d0, s0), (d1, s1) = tried[-2], tried[-1]
            drive = d1 + (TARGET_VPP - s1) * (d1 - d0) / (s1 - s0)
        else:
            drive *= TARGET_VPP / swing
    raise MeasurementError(f"{name}: the model's swing did not reach {TARGET_VPP} Vpp within 1% in {DRIVE_RUNS} runs")


def model_pam4(folder, drive):
    """The model on PRBS13Q at 750 mVpp, 10 mA, from a first drive; returns the pam4.analyse result and the drive."""
    sequence = pam4.prbs13q_symbols()
    write_pattern(folder, sequence)

    def read(t, v):
        return pam4.analyse(t, v, sequence, stimulus.START, skip=32)

    return swing_search(folder, drive, stop_time(sequence), "model_pam4", read, step_ps=2)
