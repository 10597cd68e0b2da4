import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "pam4.spice"
UNIT = 1 / 28e9
STEP = UNIT / 64


def bench_lines():
    return BENCH.read_text().splitlines()


def correction_block():
    """The lone-symbol run and its peak-distortion eye, as the PAM4 bench has them."""
    lines = bench_lines()
    start = lines.index("reset", lines.index("* correct it by lone symbols")) + 1
    stop = next(n for n in range(start, len(lines)) if lines[n].startswith("let input_vppd"))
    return lines[start:stop]


def symbols_source():
    return next(line for line in bench_lines() if line.startswith("vsymbols "))


def run(folder, channel, block=None):
    """Run the correction on a channel from node symbols to node anode; return (result, pulse_swing_vpp)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = ["* lone-symbol swing", symbols_source(), *channel, "veam eam 0 0", ".control",
            *(block or correction_block()), "print pulse_swing_vpp", ".endc", ".end"]
    path = folder / "swing.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=300)
    match = re.search(r"^pulse_swing_vpp = (\S+)", result.stdout, re.MULTILINE)
    return result, float(match.group(1)) if match else None


def drive():
    """Times and levels of the lone-symbol source."""
    words = symbols_source().split("pwl(")[1].rstrip(")").split()
    values = [float(word[:-1]) * 1e-12 if word.endswith("p") else float(word) for word in words]
    return np.array(values[0::2]), np.array(values[1::2])


def low_pass(tau, echo=0.0, echo_delay=0.0, main_delay=0.0, stop=1.25e-9, fine=0.01e-12):
    """Exact response of a first-order low-pass to the lone-symbol source, delayed, plus an echo of it.

    Returned on the 1/64 UI grid of the bench.
    """
    times, levels = drive()
    t = np.arange(0, stop + fine, fine)
    u = np.interp(t, times, levels)
    decay = np.exp(-fine / tau)
    y = np.zeros_like(t)
    for n in range(len(t) - 1):
        slope = (u[n + 1] - u[n]) / fine
        y[n + 1] = u[n + 1] - tau * slope + (y[n] - u[n] + tau * slope) * decay
    grid = np.arange(0, int(stop / STEP) + 1) * STEP
    return np.interp(grid - main_delay, t, y, left=0.0) + echo * np.interp(grid - echo_delay, t, y, left=0.0)


def peak_distortion_swing(response):
    """Twice the pulse at the phase of the widest peak-distortion eye, cursors from -3 to 8 UI."""
    pulse = (response[128:1153] - response[1152:2177]) / 2
    peak = int(np.argmax(pulse))
    best = None
    for cursor in range(peak - 32, peak + 33):
        isi = sum(abs(pulse[cursor + 64 * k]) for k in range(-3, 9) if k)
        eye = 2 / 3 * pulse[cursor] - 2 * isi
        if best is None or eye > best[0]:
            best = (eye, 2 * pulse[cursor])
    return best[1]


def test_flat_channel_known_answer(tmp_path):
    print("lone symbols through a gain of 0.5 give 1 Vpp")
    result, swing = run(tmp_path, ["egain anode 0 symbols 0 0.5"])
    assert result.returncode == 0, result.stdout[-2000:]
    assert swing == pytest.approx(1.0, rel=1e-3)


def test_low_pass_against_exact_response(tmp_path):
    print("lone symbols through a 15 ps low-pass, against its exact response")
    result, swing = run(tmp_path, ["rchannel symbols anode 1k", "cchannel anode 0 15f"])
    assert result.returncode == 0, result.stdout[-2000:]
    expected = peak_distortion_swing(low_pass(15e-12))
    print(f"ngspice {swing:.4f} Vpp, exact {expected:.4f} Vpp")
    assert 1.2 < expected < 1.9
    assert swing == pytest.approx(expected, rel=5e-3)


def widest_eye_offset(response):
    """Offset in 1/64 UI of the widest peak-distortion eye from the pulse peak."""
    pulse = (response[128:1153] - response[1152:2177]) / 2
    peak = int(np.argmax(pulse))
    eyes = [2 / 3 * pulse[c] - 2 * sum(abs(pulse[c + 64 * k]) for k in range(-3, 9) if k)
            for c in range(peak - 32, peak + 33)]
    return int(np.argmax(eyes)) - 32


ECHO_CHANNEL = ["rchannel symbols smooth 1k", "cchannel smooth 0 10f", "ebuffer buffered 0 smooth 0 1",
                "tchannel buffered 0 late 0 z0=50 td=53.5714p", "rterm late 0 50"]


def test_echo_after_moves_the_phase_earlier(tmp_path):
    print("an echo of -0.3 at 1.5 UI puts the widest eye before the pulse peak")
    result, swing = run(tmp_path, ECHO_CHANNEL + ["bsum anode 0 v = v(smooth) - 0.3*v(late)"])
    assert result.returncode == 0, result.stdout[-2000:]
    response = low_pass(10e-12, echo=-0.3, echo_delay=1.5 * UNIT)
    expected = peak_distortion_swing(response)
    print(f"ngspice {swing:.4f} Vpp, exact {expected:.4f} Vpp")
    assert widest_eye_offset(response) < -3
    assert swing == pytest.approx(expected, rel=5e-3)


def test_echo_before_moves_the_phase_later(tmp_path):
    print("an echo of -0.3 at -1.5 UI puts the widest eye after the pulse peak")
    result, swing = run(tmp_path, ECHO_CHANNEL + ["bsum anode 0 v = v(late) - 0.3*v(smooth)"])
    assert result.returncode == 0, result.stdout[-2000:]
    response = low_pass(10e-12, echo=-0.3, main_delay=1.5 * UNIT)
    expected = peak_distortion_swing(response)
    print(f"ngspice {swing:.4f} Vpp, exact {expected:.4f} Vpp")
    assert widest_eye_offset(response) > 3
    assert swing == pytest.approx(expected, rel=5e-3)


def test_short_run_fails(tmp_path):
    print("a lone-symbol run cut at 1 ns")
    block = [line.replace(" 1.25n ", " 1.0n ") if line.startswith("tran ") else line for line in correction_block()]
    assert block != correction_block()
    result, swing = run(tmp_path, ["egain anode 0 symbols 0 0.5"], block)
    assert result.returncode != 0
    assert "does not hold every cursor" in result.stdout
    assert swing is None


def test_late_pulse_fails(tmp_path):
    print("a channel delayed by 300 ps puts the pulse out of the window")
    result, swing = run(tmp_path, ["tchannel symbols 0 anode 0 z0=50 td=300p", "rterm anode 0 50"])
    assert result.returncode != 0
    assert "does not hold every cursor" in result.stdout
    assert swing is None


def test_inverting_channel_fails(tmp_path):
    print("an inverting channel gives no swing")
    result, swing = run(tmp_path, ["egain anode 0 symbols 0 -0.5"])
    assert result.returncode != 0
    assert "error:" in result.stdout
    assert swing is None
