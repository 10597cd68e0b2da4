"""Channel model bench: transistor runs, fit, and the fitted Verilog-A model against the transistors."""

import argparse
import os
import sys
from pathlib import Path

from . import model_fit, model_runs, model_transistors, pam4, stimulus
from .waveform import MeasurementError, print_figure

# short pattern: lead-in, a de Bruijn cycle twice, and a tail that covers the delay search
LEAD = 8
CYCLES = 2
TAIL = 4
TRANSISTOR_RUNS = 2
TRANSISTOR_TOLERANCE = 0.03


def short_pattern():
    """Symbols of the short pattern and the indices of the symbols read.

    The symbols read hold every one of the 16 level transitions exactly twice, the one into the first included.
    """
    cycle = pam4.de_bruijn()
    body = cycle * CYCLES
    return body[-LEAD:] + body + body[:TAIL], range(LEAD, LEAD + len(body))


def section(t, v, sequence, read):
    """pam4.analyse of the symbols in read, each waveform at its own sampling phase."""
    return pam4.analyse(t, v, sequence[:read[-1] + 1], stimulus.START, skip=read[0], max_delay_ui=2)


def swing(result):
    return abs(result["levels"][3] - result["levels"][0])


def transistors_on_pattern(folder, parameters, sequence, read):
    """The transistors on the short pattern at 750 mVpp within 3%, like the pam4 bench, by count.

    The model without its edge terms gives the first drive. Returns the drive, the waveform and its result.
    """
    stop = model_runs.stop_time(sequence)
    model_runs.write_pattern(folder, sequence)
    model_runs.write_card(folder, parameters)
    _, drive = model_runs.swing_search(folder, model_runs.first_drive(parameters), stop, "model_drive",
                                       lambda t, v: section(t, v, sequence, read))
    for run in range(TRANSISTOR_RUNS):
        waveform = model_transistors.pattern_run(folder, drive, stop, f"transistors_pattern_{run}")
        result = section(*waveform, sequence, read)
        print(f"transistors on the short pattern, run {run}: drive {2 * drive * 1e3:.1f} mVppd EMF, "
              f"{swing(result) * 1e3:.1f} mVpp, ratio of level mismatch {result['rlm']:.4f}", flush=True)
        if abs(swing(result) / model_runs.TARGET_VPP - 1) <= TRANSISTOR_TOLERANCE:
            return drive, waveform, result
        drive *= model_runs.TARGET_VPP / swing(result)
    raise MeasurementError(f"the transistors' swing did not reach {model_runs.TARGET_VPP} Vpp within 3% "
                           f"in {TRANSISTOR_RUNS} runs")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        model_transistors.transistor_runs(folder)
        parameters, report, _ = model_fit.fit(folder)
        model_runs.write_card(folder, parameters)
        model_runs.compile_model(folder)

        # compare bandwidths at this corner
        model_bw = model_runs.model_bandwidth(folder)
        transistor_bw = model_transistors.transistor_bandwidth(folder)
        print(f"bandwidth: transistors {transistor_bw / 1e9:.2f} GHz (extracted core), model {model_bw / 1e9:.2f} GHz")
        print_figure("transistor_bw_ghz", transistor_bw / 1e9)
        print_figure("model_bw_ghz", model_bw / 1e9)
        print_figure("bw_error_pct", 100 * abs(model_bw / transistor_bw - 1))

        # fit the compression on edges to the transistors on the short pattern
        sequence, read = short_pattern()
        drive, transistors, measured = transistors_on_pattern(folder, parameters, sequence, read)
        parameters, model = model_fit.fit_edges(folder, parameters, report, transistors, drive, sequence, read)
        for name, value in report.items():
            print(f"fit: {name} {value:.4g}")

        # compare the two on the same pattern
        result = section(*model, sequence, read)
        print(f"short pattern at 28 GBd, 10 mA, {len(read)} symbols: transistors {swing(measured) * 1e3:.1f} mVpp, "
              f"model {swing(result) * 1e3:.1f} mVpp at the same drive")
        print_figure("transistor_swing_vpp", swing(measured))
        print_figure("transistor_rlm", measured["rlm"])
        print_figure("transistor_eye_mv", 1e3 * min(measured["eyes"]))
        print_figure("model_short_rlm", result["rlm"])
        print_figure("model_short_eye_mv", 1e3 * min(result["eyes"]))
        print_figure("rlm_agreement", result["rlm"] - measured["rlm"])

        # run the long pattern on the model
        result, _ = model_runs.model_pam4(folder, drive)
        print("model PRBS13Q at 28 GBd, 10 mA: figures below are from the model")
        print_figure("model_swing_vpp", swing(result))
        print_figure("eye_mv", 1e3 * min(result["eyes"]))
        print_figure("rlm", result["rlm"])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
