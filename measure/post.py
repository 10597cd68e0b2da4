"""Post scripts of the benches: read what a deck wrote and print its figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import compression, frequency, pam4, rejection, stimulus
from .waveform import MeasurementError, check_scale, print_figure, read_columns

RIPPLE_TONES_HZ = (1e6, 2e6, 5e6, 10e6, 20e6, 50e6, 100e6, 200e6, 500e6)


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


def _frequency_name(hertz):
    if hertz == 0:
        return "dc"
    for unit, scale in (("ghz", 1e9), ("mhz", 1e6), ("khz", 1e3)):
        if hertz >= scale:
            return f"{hertz / scale:g}{unit}"
    return f"{hertz:g}hz"


def psrr(path, tones=RIPPLE_TONES_HZ, settle=0.5e-6, window=1e-6, ac_band_hz=(0.7e9, 1e9)):
    """Worst rejection of VCC_FE ripple from DC to the top of the AC band.

    DC comes from psrr_dc.txt, the tones from the ripple transient in path, and every point of the AC band from
    psrr_ac.txt.
    """
    path = Path(path)
    points = []

    # read DC from the sweep
    sweep = read_columns(path.with_name("psrr_dc.txt"), ["supply", "veam"])
    points.append((0.0, rejection.rejection_db(rejection.dc_gain(sweep["supply"], sweep["veam"]))))

    # read the tones
    data = read_columns(path, ["time", "supply", "veam"])
    check_scale(data["time"], "time", path)
    gains = rejection.tone_gains(data["time"], data["supply"], data["veam"], tones, settle, window)
    points += [(tone, rejection.rejection_db(gain)) for tone, gain in zip(tones, gains)]

    # read the AC band
    ac_path = path.with_name("psrr_ac.txt")
    sweep = read_columns(ac_path, ["frequency", "gain_db"])
    check_scale(sweep["frequency"], "frequency", ac_path)
    low, high = ac_band_hz
    band = (sweep["frequency"] >= low * (1 - 1e-9)) & (sweep["frequency"] <= high * (1 + 1e-9))
    if sweep["frequency"][0] > low * (1 + 1e-9) or sweep["frequency"][-1] < high * (1 - 1e-9) or band.sum() < 2:
        raise MeasurementError(f"{ac_path}: the AC sweep does not cover {low:g} to {high:g} Hz")
    points += [(float(hertz), -float(gain)) for hertz, gain in zip(sweep["frequency"][band], sweep["gain_db"][band])]

    # print the points and the worst
    for hertz, value in points:
        print_figure(f"psrr_{_frequency_name(hertz)}_db", value)
    hertz, value = rejection.worst(points)
    print(f"worst rejection {value:.2f} dB, at " + (f"{hertz / 1e6:g} MHz" if hertz else "DC"))
    print_figure("psrr_db", value)


def swing(path, tone_hz=1e9):
    data = read_columns(path, ["time", "amp", "vin", "veam"])
    check_scale(data["time"], "time", path)
    value, rows = compression.p1db(data["time"], data["amp"], data["vin"], data["veam"], tone_hz)
    for amplitude_in, amplitude_out, loss in rows:
        print(f"step: input {2 * amplitude_in * 1e3:.1f} mVppd, output {2 * amplitude_out * 1e3:.1f} mVpp, {loss:+.2f} dB")
    print_figure("p1db_vpp", value)


def _pam4_run(path):
    data = read_columns(path, ["time", "veam"])
    check_scale(data["time"], "time", path)
    return data, pam4.analyse(data["time"], data["veam"], pam4.symbols(), stimulus.START)


def pam4_figures(path):
    """Eyes, levels and ratio of level mismatch of the PAM4 run in path, and of the short run without photocurrent."""
    path = Path(path)
    data, result = _pam4_run(path)
    for k, eye in enumerate(result["eyes"]):
        print_figure(f"eye{k}_mv", eye * 1e3)
    print_figure("eye_mv", min(result["eyes"]) * 1e3)
    print_figure("rlm", result["rlm"])
    print_figure("swing_vpp", abs(result["levels"][3] - result["levels"][0]))

    # read the run without photocurrent
    _, dark = _pam4_run(path.with_name("pam4_dark.txt"))
    print_figure("eye_dark_mv", min(dark["eyes"]) * 1e3)
    print_figure("rlm_dark", dark["rlm"])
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
