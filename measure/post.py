"""Post scripts of the benches: read what a deck wrote and print its figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import compression, frequency, pam4, stimulus
from .waveform import MeasurementError, check_scale, print_figure, read_columns


def _folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def dc_gain_db(path):
    """Small-signal gain in dB from a DC sweep of the differential source (three or more points)."""
    data = read_columns(path, ["v-sweep", "veam"])
    check_scale(data["v-sweep"], "sweep", path)
    if len(data["v-sweep"]) < 3:
        raise MeasurementError(f"{path}: the DC sweep holds under 3 points")
    slope = np.polyfit(data["v-sweep"], data["veam"], 1)[0]
    if slope == 0:
        raise MeasurementError(f"{path}: the output does not move with the input")
    return 20 * np.log10(abs(slope))


def ac(path, isothermal_hz=1e9):
    """AC figures against the 1 MHz gain, which is taken from the DC sweep."""
    reference = dc_gain_db(Path(path).with_name("dc.txt"))
    data = read_columns(path, ["frequency", "gain_db"])
    check_scale(data["frequency"], "frequency", path)
    keep = data["frequency"] >= isothermal_hz
    if data["frequency"][0] > isothermal_hz or keep.sum() < 3:
        raise MeasurementError(f"{path}: the AC sweep does not start by {isothermal_hz:g} Hz")
    frequencies = np.concatenate([[1e6], data["frequency"][keep]])
    gains = np.concatenate([[reference], data["gain_db"][keep]])
    figures = frequency.response(frequencies, gains, 1e6)
    print_figure("gain_1mhz_db", reference)
    print_figure("gain_1ghz_db", frequency.gain_at(frequencies, gains, 1e9))
    print_figure("bw_ghz", figures["bw_hz"] / 1e9)
    print_figure("peaking_db", figures["peaking_db"])
    print_figure("dip_db", figures["dip_db"])


def psrr(path):
    data = read_columns(path, ["frequency", "gain_db"])
    check_scale(data["frequency"], "frequency", path)
    print_figure("psrr_db", frequency.worst_rejection(data["frequency"], data["gain_db"], 1e3, 1e9))


def swing(path, tone_hz=1e9):
    data = read_columns(path, ["time", "amp", "vin", "veam"])
    check_scale(data["time"], "time", path)
    value, rows = compression.p1db(data["time"], data["amp"], data["vin"], data["veam"], tone_hz)
    for amplitude_in, amplitude_out, loss in rows:
        print(f"step: input {2 * amplitude_in * 1e3:.1f} mVppd, output {2 * amplitude_out * 1e3:.1f} mVpp, {loss:+.2f} dB")
    print_figure("p1db_vpp", value)


def pam4_figures(path):
    data = read_columns(path, ["time", "veam"])
    check_scale(data["time"], "time", path)
    result = pam4.analyse(data["time"], data["veam"], pam4.symbols(), stimulus.START)
    for k, eye in enumerate(result["eyes"]):
        print_figure(f"eye{k}_mv", eye * 1e3)
    print_figure("eye_mv", min(result["eyes"]) * 1e3)
    print_figure("rlm", result["rlm"])
    print_figure("swing_vpp", abs(result["levels"][3] - result["levels"][0]))
    return data, result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["ac", "psrr", "swing", "pam4"])
    parser.add_argument("file", nargs="?", help="data file (default: BENCH.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    path = Path(arguments.file) if arguments.file else _folder() / f"{arguments.bench}.txt"
    try:
        {"ac": ac, "psrr": psrr, "swing": swing, "pam4": pam4_figures}[arguments.bench](path)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
