import numpy as np
import pytest

from measure import pam4, stimulus
from measure.waveform import MeasurementError

UNIT = 1 / pam4.BAUD


def waveform(levels, delay=37e-12, edge=20e-12, count=None):
    """A PAM4 waveform of the bench sequence with the given levels, delayed and with linear edges."""
    sequence = pam4.symbols()
    points = stimulus.pwl_points(sequence, edge=edge)
    t = np.arange(0, stimulus.START + (count or len(sequence)) * UNIT, 0.25e-12)
    unit_wave = np.interp(t - delay, [p[0] for p in points], [p[1] for p in points])
    # map the unit levels onto the requested ones
    symbol_of = np.rint((unit_wave * 3 + 3) / 2)
    exact = np.interp(unit_wave, [-1, -1 / 3, 1 / 3, 1], levels) if np.all(np.diff(levels) > 0) else None
    if exact is None:
        exact = np.array(levels)[symbol_of.astype(int)]
    return t, exact, sequence


def test_rlm_equal_spacing():
    print("RLM of equally spaced levels")
    assert pam4.rlm([-0.3, -0.1, 0.1, 0.3]) == pytest.approx(1.0)


def test_rlm_known_compression():
    print("RLM of levels 0, 0.25, 0.75, 1")
    assert pam4.rlm([0, 0.25, 0.75, 1]) == pytest.approx(0.5)


def test_rlm_unequal_both_orders():
    print("RLM of unequal levels given rising and falling")
    rising = [0.0, 0.30, 0.64, 1.0]
    falling = [1.0, 0.64, 0.30, 0.0]
    # middle 0.5: ES1 = 0.4 and ES2 = 0.28, so the worst term is 2 - 3 * ES1
    assert pam4.rlm(rising) == pytest.approx(0.80)
    assert pam4.rlm(falling) == pytest.approx(0.80)


def test_rlm_swapped_levels():
    print("RLM of a transfer with the inner levels swapped")
    assert pam4.rlm([0, 2 / 3, 1 / 3, 1]) == pytest.approx(-1.0)


def test_rlm_needs_distinct_outer_levels():
    with pytest.raises(MeasurementError):
        pam4.rlm([0.5, 0.2, 0.7, 0.5])


def test_eyes_of_clean_waveform():
    print("eyes of a clean PAM4 waveform, 300 mV outer levels")
    t, v, sequence = waveform([-0.15, -0.05, 0.05, 0.15])
    result = pam4.analyse(t, v, sequence, stimulus.START)
    assert result["eyes"] == pytest.approx([0.1, 0.1, 0.1], abs=2e-3)
    assert result["rlm"] == pytest.approx(1.0, abs=1e-3)
    assert result["delay"] == pytest.approx(37e-12, abs=UNIT / 4)


def test_eyes_of_unequal_levels_both_polarities():
    print("eyes of unequal levels, upright and inverted")
    levels = [0.0, 0.12, 0.30, 0.40]
    t, v, sequence = waveform(levels)
    upright = pam4.analyse(t, v, sequence, stimulus.START)
    inverted = pam4.analyse(t, -v, sequence, stimulus.START)
    assert upright["eyes"] == pytest.approx([0.12, 0.18, 0.10], abs=2e-3)
    assert inverted["eyes"] == pytest.approx([0.12, 0.18, 0.10], abs=2e-3)
    assert upright["polarity"] == 1 and inverted["polarity"] == -1
    assert upright["rlm"] == pytest.approx(inverted["rlm"])
    assert upright["rlm"] == pytest.approx(pam4.rlm(levels), abs=1e-3)


def test_swapped_levels_close_an_eye():
    print("a transfer with swapped inner levels shows a closed middle eye")
    t, v, sequence = waveform([0.0, 0.2, 0.1, 0.3], edge=1e-12)
    result = pam4.analyse(t, v, sequence, stimulus.START)
    assert result["eyes"][1] < 0
    assert result["rlm"] < 0.5


def test_truncated_waveform_fails():
    print("a waveform cut after 20 symbols")
    t, v, sequence = waveform([-0.15, -0.05, 0.05, 0.15], count=20)
    with pytest.raises(MeasurementError, match="too few"):
        pam4.analyse(t, v, sequence, stimulus.START)


def test_missing_waveform_fails():
    with pytest.raises(MeasurementError):
        pam4.analyse([], [], pam4.symbols(), stimulus.START)


def test_garbled_waveform_fails():
    t, v, sequence = waveform([-0.15, -0.05, 0.05, 0.15])
    v[500] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        pam4.analyse(t, v, sequence, stimulus.START)
    with pytest.raises(MeasurementError, match="rise"):
        pam4.analyse(t[::-1], v, sequence, stimulus.START)


def _write(path, t, v):
    path.write_text("time veam\n" + "\n".join(f"{a:.6e} {b:.9e}" for a, b in zip(t, v)) + "\n")


def test_post_reads_both_runs(tmp_path, capsys):
    print("pam4 post script on a full run and a short run without photocurrent, with unequal levels")
    from measure import post
    _write(tmp_path / "pam4.txt", *waveform([-0.375, -0.125, 0.125, 0.375])[:2])
    dark = [-0.375, -0.14, 0.125, 0.35]
    t, v, _ = waveform(dark, count=95)
    _write(tmp_path / "pam4_dark.txt", t, v)
    post.pam4_figures(tmp_path / "pam4.txt")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["rlm"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["swing_vpp"]) == pytest.approx(0.75, abs=1e-3)
    assert float(printed["rlm_dark"]) == pytest.approx(pam4.rlm(dark), abs=1e-3)
    assert float(printed["rlm_dark"]) < 0.95


def test_post_without_the_short_run_fails(tmp_path):
    print("pam4 post script with the run without photocurrent missing")
    from measure import post
    _write(tmp_path / "pam4.txt", *waveform([-0.375, -0.125, 0.125, 0.375])[:2])
    assert post.main(["pam4", str(tmp_path / "pam4.txt")]) == 1


def test_de_bruijn_holds_every_pair_once():
    print("de Bruijn cycle of 4 levels, order 2: 16 symbols, every pair once with the wrap")
    cycle = pam4.de_bruijn()
    assert len(cycle) == 16
    pairs = {(cycle[n - 1], cycle[n]) for n in range(len(cycle))}
    assert pairs == {(a, b) for a in range(4) for b in range(4)}
    triples = pam4.de_bruijn(2, 3)
    assert len(triples) == 8
    assert len({tuple(triples[(n + k) % 8] for k in range(3)) for n in range(8)}) == 8
