"""Transistor runs of the channel model."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import frequency
from .waveform import MeasurementError, check_scale, read_columns

ROOT = Path(__file__).resolve().parent.parent


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"${name} is not set; the model bench runs under signoff")
    return value


def fill(template, values):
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


def complex_column(data, name):
    return data[f"{name}_re"] + 1j * data[f"{name}_im"]


def _values(folder):
    return {"HEADER": environment("SIGNOFF_HEADER"), "NETLIST": environment("SIGNOFF_NETLIST"), "ROOT": ROOT,
            "DIR": folder, "VDD": environment("SIGNOFF_VDD"), "VDIG": environment("SIGNOFF_VDIG")}


def transistor_runs(folder):
    """DC, AC, step, stepped sine and test-path runs of the transistors, in one deck."""
    run_ngspice(fill("benches/model_transistors.spice", _values(folder)), folder, "transistors")


def pattern_run(folder, drive, stop, name):
    """The transistors on the unit pattern in folder/pattern.spice at a peak EMF of drive; returns time and EAM voltage."""
    values = dict(_values(folder), DRIVE=f"{drive:.9g}", STOP=f"{stop:.6g}", NAME=name)
    run_ngspice(fill("benches/model_pattern.spice", values), folder, name)
    data = read_columns(folder / f"{name}.txt", ["time", "veam"])
    check_scale(data["time"], "time", folder / f"{name}.txt")
    return data["time"], data["veam"]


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


def transistor_bandwidth(folder):
    """Bandwidth of the transistors from the same runs as the ac bench: 1 MHz from the DC sweep, AC from 1 GHz."""
    controls, _, emf_gains = gain_sweeps(folder)
    reference = 20 * np.log10(abs(emf_gains[int(np.argmax(controls))]))
    drive = read_columns(folder / "ac_drive.txt", ["frequency", "anode_re", "anode_im"])
    frequencies = np.concatenate([[1e6], drive["frequency"]])
    gains = np.concatenate([[reference], 20 * np.log10(np.abs(complex_column(drive, "anode")))])
    return frequency.response(frequencies, gains, 1e6)["bw_hz"]
