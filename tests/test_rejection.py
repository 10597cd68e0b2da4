import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import post, rejection
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
TONES = post.RIPPLE_TONES_HZ
PHASES = np.radians([350, 250, 145, 175, 95, 20, 5, 95, 200])
# rejection (dB) and phase shift (degrees) of each tone, unequal, with the worst in the middle of the band
REJECTIONS = np.array([44.0, 43.0, 41.0, 39.5, 37.0, 35.2, 38.0, 42.0, 45.0])
SHIFTS = np.array([-3, -8, -20, -40, -75, 170, 120, 60, 10])


def ripple(tones=TONES, rejections=REJECTIONS, shifts=SHIFTS, stop=1.5e-6, amplitude=4e-3, seed=1):
    """Supply and output of a linear ripple path on an uneven time grid like ngspice's, from 0.4 us."""
    generator = np.random.default_rng(seed)
    steps = 50e-12 * generator.uniform(0.3, 1.0, int(stop / 20e-12))
    t = 0.4e-6 + np.concatenate([[0], np.cumsum(steps)])
    t = np.append(t[t < stop], stop)
    supply = 2.5 + sum(amplitude * np.sin(2 * np.pi * tone * t + phase) for tone, phase in zip(tones, PHASES))
    output = -1.7 + sum(amplitude * 10 ** (-loss / 20) * np.sin(2 * np.pi * tone * t + phase + np.radians(shift))
                        for tone, phase, loss, shift in zip(tones, PHASES, rejections, shifts))
    return t, supply, output


def write_run(folder, t, supply, output, dc_slope=-10 ** (-47 / 20), ac_db=-36.5):
    """Write the three files of a psrr run as the deck does."""
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, supply, output))
    (folder / "psrr.txt").write_text("time supply veam\n" + rows + "\n")
    sweep = np.array([2.49, 2.5, 2.51])
    rows = "\n".join(f"{a:.9e} {a:.9e} {-1.7 + dc_slope * (a - 2.5):.12e}" for a in sweep)
    (folder / "psrr_dc.txt").write_text("v-sweep supply veam\n" + rows + "\n")
    rows = "\n".join(f"{f:.9e} {ac_db + 0.5 * (f / 1e9 - 1):.6e}" for f in [0.7e9, 0.8e9, 0.9e9, 1e9])
    (folder / "psrr_ac.txt").write_text("frequency gain_db\n" + rows + "\n")


def test_tone_rejection_known_answer():
    print("rejection and phase of nine tones through a known linear path")
    t, supply, output = ripple()
    gains = rejection.tone_gains(t, supply, output, TONES, 0.5e-6, 1e-6)
    values = [rejection.rejection_db(gain) for gain in gains]
    assert values == pytest.approx(list(REJECTIONS), abs=0.02)
    assert np.degrees(np.angle(gains)) == pytest.approx(list(SHIFTS), abs=0.5)


def test_inverted_output_same_rejection():
    print("an inverting ripple path keeps its rejection and turns its phase by 180 degrees")
    t, supply, output = ripple()
    upright = rejection.tone_gains(t, supply, output, TONES, 0.5e-6, 1e-6)
    inverted = rejection.tone_gains(t, supply, -output, TONES, 0.5e-6, 1e-6)
    assert np.abs(inverted) == pytest.approx(np.abs(upright), rel=1e-6)
    assert np.array(inverted) == pytest.approx(-np.array(upright), rel=1e-6)


def test_dc_gain_known_slope():
    print("DC ripple gain of a falling and of a rising output")
    supply = np.array([2.49, 2.50, 2.51])
    assert rejection.dc_gain(supply, 1.0 - 0.02 * supply) == pytest.approx(-0.02)
    assert rejection.dc_gain(supply[::-1], 1.0 + 0.005 * supply[::-1]) == pytest.approx(0.005)
    assert rejection.rejection_db(-0.02) == pytest.approx(33.98, abs=0.01)
    assert rejection.rejection_db(0.005) == pytest.approx(46.02, abs=0.01)


def test_worst_in_both_orders():
    print("worst rejection of unequal points, given rising and falling")
    points = [(0.0, 47.0), (1e6, 44.0), (50e6, 35.2), (500e6, 45.0), (1e9, 36.5)]
    assert rejection.worst(points) == (50e6, 35.2)
    assert rejection.worst(points[::-1]) == (50e6, 35.2)


def test_post_figures(tmp_path, capsys):
    print("psrr post script on a whole synthetic run")
    write_run(tmp_path, *ripple())
    post.psrr(tmp_path / "psrr.txt")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["psrr_dc_db"]) == pytest.approx(47.0, abs=0.01)
    assert float(printed["psrr_1mhz_db"]) == pytest.approx(44.0, abs=0.02)
    assert float(printed["psrr_50mhz_db"]) == pytest.approx(35.2, abs=0.02)
    assert float(printed["psrr_700mhz_db"]) == pytest.approx(36.65, abs=0.01)
    assert float(printed["psrr_1ghz_db"]) == pytest.approx(36.5, abs=0.01)
    assert float(printed["psrr_db"]) == pytest.approx(35.2, abs=0.02)


def test_post_worst_at_the_band_ends(tmp_path, capsys):
    print("psrr post script with the worst at DC, then at 1 GHz")
    t, supply, output = ripple()
    write_run(tmp_path, t, supply, output, dc_slope=0.03)
    post.psrr(tmp_path / "psrr.txt")
    assert "psrr_db = 30.4576" in capsys.readouterr().out
    write_run(tmp_path, t, supply, output, ac_db=-31.0)
    post.psrr(tmp_path / "psrr.txt")
    assert "psrr_db = 31\n" in capsys.readouterr().out


def test_missing_tone_fails():
    print("a tone left out of the supply")
    t, supply, output = ripple(tones=TONES[:-1], rejections=REJECTIONS[:-1], shifts=SHIFTS[:-1])
    with pytest.raises(MeasurementError, match="no tone at 5e"):
        rejection.tone_gains(t, supply, output, TONES, 0.5e-6, 1e-6)


def test_fractional_cycles_fail():
    t, supply, output = ripple()
    with pytest.raises(MeasurementError, match="whole number"):
        rejection.tone_gains(t, supply, output, TONES[:-1] + (0.5e6,), 0.5e-6, 1e-6)


def test_truncated_run_fails():
    print("a ripple run that stops at 1.2 us")
    t, supply, output = ripple(stop=1.2e-6)
    with pytest.raises(MeasurementError, match="outside"):
        rejection.tone_gains(t, supply, output, TONES, 0.5e-6, 1e-6)


def test_garbled_waveform_fails():
    t, supply, output = ripple()
    output[100] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        rejection.tone_gains(t, supply, output, TONES, 0.5e-6, 1e-6)
    with pytest.raises(MeasurementError, match="rise"):
        rejection.tone_gains(t[::-1], supply, output, TONES, 0.5e-6, 1e-6)
    with pytest.raises(MeasurementError):
        rejection.tone_gains([], [], [], TONES, 0.5e-6, 1e-6)


def test_short_or_flat_sweep_fails():
    with pytest.raises(MeasurementError, match="under 3"):
        rejection.dc_gain([2.49, 2.51], [1.0, 1.0])
    with pytest.raises(MeasurementError, match="does not move"):
        rejection.dc_gain([2.5, 2.5, 2.5], [1.0, 1.1, 1.2])
    with pytest.raises(MeasurementError, match="no rejection"):
        rejection.rejection_db(0.0)


def test_post_bad_files_fail(tmp_path):
    print("psrr post script with a missing, a short and an out-of-band file")
    write_run(tmp_path, *ripple())
    (tmp_path / "psrr_ac.txt").unlink()
    assert post.main(["psrr", str(tmp_path / "psrr.txt")]) == 1
    write_run(tmp_path, *ripple())
    shutil.copy(CASES / "psrr_dc_short.txt", tmp_path / "psrr_dc.txt")
    assert post.main(["psrr", str(tmp_path / "psrr.txt")]) == 1
    write_run(tmp_path, *ripple())
    shutil.copy(CASES / "psrr_ac_above.txt", tmp_path / "psrr_ac.txt")
    assert post.main(["psrr", str(tmp_path / "psrr.txt")]) == 1


def test_post_worst_inside_the_ac_band(tmp_path, capsys):
    print("psrr post script with the worst AC point at 800 MHz, then at 900 MHz")
    write_run(tmp_path, *ripple())
    for worst, other in ((0.8e9, 0.9e9), (0.9e9, 0.8e9)):
        gains = {0.7e9: -36.0, worst: -32.5, other: -33.5, 1e9: -36.5}
        rows = "\n".join(f"{f:.9e} {g:.6e}" for f, g in sorted(gains.items()))
        (tmp_path / "psrr_ac.txt").write_text("frequency gain_db\n" + rows + "\n")
        post.psrr(tmp_path / "psrr.txt")
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert float(printed["psrr_db"]) == pytest.approx(32.5)
        assert float(printed[f"psrr_{worst / 1e6:g}mhz_db"]) == pytest.approx(32.5)


def test_ac_band_left_short_fails(tmp_path):
    print("psrr post script with an AC sweep that stops below 1 GHz")
    write_run(tmp_path, *ripple())
    (tmp_path / "psrr_ac.txt").write_text("frequency gain_db\n7e8 -36\n8e8 -36\n9e8 -36\n")
    with pytest.raises(MeasurementError, match="does not cover"):
        post.psrr(tmp_path / "psrr.txt")
