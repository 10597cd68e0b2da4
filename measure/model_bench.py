"""Channel model bench: transistor runs, fit, and the fitted Verilog-A model."""

import argparse
import os
import sys
from pathlib import Path

from . import model_fit, model_runs, model_transistors
from .waveform import MeasurementError, print_figure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        model_transistors.transistor_runs(folder)
        parameters, report, _ = model_fit.fit(folder)
        for name, value in report.items():
            print(f"fit: {name} {value:.4g}")
        model_runs.write_card(folder, parameters)
        model_runs.compile_model(folder)

        # compare bandwidths at this corner
        model_bw = model_runs.model_bandwidth(folder)
        transistor_bw = model_transistors.transistor_bandwidth(folder)
        print(f"bandwidth: transistors {transistor_bw / 1e9:.2f} GHz (extracted core), model {model_bw / 1e9:.2f} GHz")
        print_figure("transistor_bw_ghz", transistor_bw / 1e9)
        print_figure("model_bw_ghz", model_bw / 1e9)
        print_figure("bw_error_pct", 100 * abs(model_bw / transistor_bw - 1))

        # run the long pattern on the model
        result, swing, _, _ = model_runs.model_pam4(folder, parameters)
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
