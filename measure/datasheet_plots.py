"""Main curves of the datasheet, drawn from the run folders of one signoff run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import compression, eye_plot, frequency, pam4  # noqa: E402
from .post import dc_gain_db  # noqa: E402
from .waveform import MeasurementError, read_columns  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SIZE = (6, 3.6)


def _folder(spec, bench, corner):
    """The run folder of bench at corner, with or without the bench's fixed conditions in its name."""
    matches = sorted(path for path in (spec / bench).glob(f"{corner}*")
                     if path.name == corner or path.name.startswith(f"{corner}_iph_"))
    if not matches:
        raise MeasurementError(f"no run folder of {bench} at {corner} in {spec}")
    return matches[0]


def _finish(figure, axes, image, labels, title, note=""):
    """Label, grid and save a curve."""
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(image)
    print(f"wrote {image}{note}")


def _response(folder):
    reference = dc_gain_db(folder / "dc.txt")
    data = read_columns(folder / "ac.txt", ["frequency", "gain_db"])
    keep = data["frequency"] >= 1e9
    return data["frequency"][keep], data["gain_db"][keep] - reference, reference


def response_plot(spec, image):
    """Gain against the 1 MHz gain at tt and at the corner of least bandwidth, with the model at tt."""
    bandwidths = {}
    for corner in CORNERS:
        f, relative, reference = _response(_folder(spec, "ac", corner))
        bandwidths[corner] = frequency.response(np.concatenate([[1e6], f]), np.concatenate([[0], relative]))["bw_hz"]
    worst = min(bandwidths, key=bandwidths.get)
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for corner, style in (("tt", "-"), (worst, "--")):
        f, relative, _ = _response(_folder(spec, "ac", corner))
        axes.semilogx(f / 1e9, relative, style, label=f"transistors, {corner}: {bandwidths[corner] / 1e9:.1f} GHz")

    # overlay the model fitted at tt
    model = _folder(spec, "model", "tt")
    data = read_columns(model / "model_ac.txt", ["frequency", "gain_db"])
    keep = data["frequency"] >= 1e9
    axes.semilogx(data["frequency"][keep] / 1e9, data["gain_db"][keep] - data["gain_db"][0], ":", color="black",
                  label="model, tt")
    axes.axhline(-3, color="grey", lw=0.5)
    axes.set_xlim(1, 100)
    axes.set_ylim(-15, 5)
    _finish(figure, axes, image, ("frequency (GHz)", "gain against 1 MHz (dB)"),
            "Source EMF to EAM, maximum gain, 10 mA, extracted output core", f" (worst corner {worst})")


def compression_plot(spec, image):
    """Gain compression of the 1 GHz stepped sine at tt and at the corner of least swing."""
    curves = {}
    for corner in CORNERS:
        folder = _folder(spec, "swing", corner)
        data = read_columns(folder / "swing.txt", ["time", "amp", "vin", "veam"])
        value, rows = compression.p1db(data["time"], data["amp"], data["vin"], data["veam"], 1e9)
        curves[corner] = (value, rows)
    worst = min(curves, key=lambda corner: curves[corner][0])
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for corner, style in (("tt", "o-"), (worst, "s--")):
        value, rows = curves[corner]
        swing = [2 * out for _, out, _ in rows]
        loss = [c for _, _, c in rows]
        axes.plot(swing, loss, style, label=f"{corner}: 1 dB at {value:.2f} Vpp")
    axes.axhline(-1, color="grey", lw=0.5)
    _finish(figure, axes, image, ("output swing at the EAM (Vpp)", "gain against the smallest step (dB)"),
            "1 GHz stepped sine, 10 mA, VCC_OUT 3.135 V, extracted output core", f" (worst corner {worst})")


def photocurrent_plot(spec, image):
    """OUTP at rest against photocurrent, from the model bench's transistor sweep at each corner."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for corner in CORNERS:
        data = read_columns(_folder(spec, "model", corner) / "photo.txt", ["i-sweep", "outp"])
        axes.plot(data["i-sweep"] * 1e3, data["outp"], "o-", label=corner)
    _finish(figure, axes, image, ("photocurrent (mA)", "OUTP at rest (V)"),
            "Output level against photocurrent, transistors with the extracted core")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a signoff run of signoff/eam_driver.toml")
    parser.add_argument("out", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    spec, out = Path(arguments.run) / "spec", Path(arguments.out)
    try:
        response_plot(spec, out / "response.png")
        compression_plot(spec, out / "compression.png")
        photocurrent_plot(spec, out / "photocurrent.png")
        eye_plot.plot(_folder(spec, "pam4", "tt") / "pam4.txt", out / "pam4_eye_tt.png",
                      "28 GBd PAM4 at the EAM, transistors with the extracted output core, tt")
        eye_plot.plot(_folder(spec, "model", "tt") / "model_pam4.txt", out / "model_eye_tt.png",
                      "28 GBd PRBS13Q at the EAM, model fitted at tt", pam4.prbs13q_symbols(), skip=32)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
