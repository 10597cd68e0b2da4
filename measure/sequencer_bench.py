"""Sequencer bench around the channel model."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from . import sequencer_check
from .model_fit import fit
from .model_runs import compile_model, model_values, write_card, write_logic, write_pattern
from .model_transistors import ROOT, environment, fill, run_ngspice, transistor_runs
from .waveform import MeasurementError, print_figure, read_columns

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
    write_card(folder, parameters)
    compile_model(folder)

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
    analysis = "\n".join([f"let high = {environment('SIGNOFF_VDIG')}", "alter ieam dc = 0", *OPEN_INPUTS,
                          "dc vd0 0 $&high $&high vd1 0 $&high $&high", "let test = v(test)",
                          f"wrdata {folder}/model_levels.txt test"])
    run_ngspice(fill("benches/model_channel.spice", model_values(folder, 0, analysis)), folder, "model_levels")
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
    run_ngspice(fill("benches/model_channel.spice", model_values(folder, 0, analysis)), folder, "sequence")
    names = ["time", "tck", "trst_n", "tstart", "ten", "d1", "d0", "tstrobe", "test"]
    signals = read_columns(folder / "sequence.txt", names)
    record = sequencer_check.sample_cycles(signals["time"], signals, float(environment("SIGNOFF_VDIG")) / 2)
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
    parser = argparse.ArgumentParser(description=sequencer_bench.__doc__)
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        sequencer_bench(folder)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
