"""Eye diagram of a PAM4 run."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import pam4, stimulus  # noqa: E402
from .waveform import MeasurementError, check_scale, read_columns  # noqa: E402


def plot(path, image, title, sequence=None, skip=16):
    data = read_columns(path, ["time", "veam"])
    check_scale(data["time"], "time", path)
    sequence = pam4.symbols() if sequence is None else sequence
    result = pam4.analyse(data["time"], data["veam"], sequence, stimulus.START, skip=skip)
    unit = 1 / pam4.BAUD

    # fold two symbols around the sampling instant
    centre = stimulus.START + result["delay"] + 0.5 * unit
    t = data["time"]
    keep = t >= stimulus.START + result["delay"] + skip * unit
    phase = np.mod(t[keep] - centre + unit, 2 * unit) - unit
    order = np.argsort(t[keep])
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    traces = np.split(np.arange(len(phase)), np.nonzero(np.diff(phase[order]) < 0)[0] + 1)
    for trace in traces:
        axes.plot(phase[order][trace] * 1e12, data["veam"][keep][order][trace] * 1e3, color="tab:blue", lw=0.5, alpha=0.4)
    for level in result["levels"]:
        axes.axhline(level * 1e3, color="grey", lw=0.5, ls=":")
    axes.axvline(0, color="tab:red", lw=0.8)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("EAM voltage (mV)")
    eyes = ", ".join(f"{eye * 1e3:.0f}" for eye in result["eyes"])
    axes.set_title(f"{title}\neyes {eyes} mV, RLM {result['rlm']:.3f}", fontsize=9)
    figure.tight_layout()
    figure.savefig(image)
    print(f"wrote {image}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("image")
    parser.add_argument("--title", default="28 GBd PAM4 at the EAM, extracted output core, typical corner")
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.data, arguments.image, arguments.title)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
