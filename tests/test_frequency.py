import numpy as np
import pytest

from measure import frequency
from measure.waveform import MeasurementError, read_columns

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def second_order(f, f0, q, gain_db=3.0):
    s = 1j * f / f0
    return gain_db + 20 * np.log10(np.abs(1 / (s * s + s / q + 1)))


def test_first_order_bandwidth():
    print("bandwidth of a 20 GHz single pole")
    f = np.geomspace(1e5, 1e11, 601)
    gain = 6 - 10 * np.log10(1 + (f / 20e9) ** 2)
    figures = frequency.response(f, gain)
    assert figures["bw_hz"] == pytest.approx(20e9, rel=0.01)
    assert figures["reference_db"] == pytest.approx(6, abs=1e-3)
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-3)


def test_peaking_of_resonance():
    print("peaking of a second-order section with Q = 1.5")
    f = np.geomspace(1e5, 2e11, 2001)
    figures = frequency.response(f, second_order(f, 30e9, 1.5))
    # peak of |H| for Q = 1.5 is Q / sqrt(1 - 1/(4 Q^2)) = 1.591, so 4.03 dB
    assert figures["peaking_db"] == pytest.approx(4.03, abs=0.02)
    assert figures["bw_hz"] > 30e9


def test_dip_from_thermal_step():
    print("in-band dip of a 1 dB step near 30 MHz, recovered by a peaked second-order section")
    f = np.geomspace(1e5, 1e11, 1201)
    step = 10 * np.log10((1 + (f / 40e6) ** 2) / (1 + (f / 35.6e6) ** 2))
    figures = frequency.response(f, step + second_order(f, 25e9, 1.0, 0))
    assert figures["dip_db"] == pytest.approx(-1.0, abs=0.05)
    assert figures["peaking_db"] > 0


def test_no_dip_in_plain_roll_off():
    print("a single pole has no in-band dip")
    f = np.geomspace(1e5, 1e11, 601)
    figures = frequency.response(f, -10 * np.log10(1 + (f / 20e9) ** 2))
    assert figures["dip_db"] == 0


def test_unsorted_frequency_fails():
    f = np.geomspace(1e5, 1e11, 100)[::-1]
    with pytest.raises(MeasurementError, match="rise"):
        frequency.response(f, 0 * f)


def test_never_falling_fails():
    f = np.geomspace(1e5, 1e10, 100)
    with pytest.raises(MeasurementError, match="never falls"):
        frequency.response(f, 0 * f)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="not numeric"):
        read_columns(CASES / "ac_garbled.txt", ["frequency", "gain_db"])
    with pytest.raises(MeasurementError, match="fields"):
        read_columns(CASES / "ac_short_row.txt", ["frequency", "gain_db"])
    with pytest.raises(MeasurementError, match="no data"):
        read_columns(CASES / "pam4_header_only.txt", ["time", "veam"])
    with pytest.raises(MeasurementError, match="no column"):
        read_columns(CASES / "pam4_wrong_column.txt", ["time", "veam"])
    with pytest.raises(MeasurementError, match="no such"):
        read_columns(CASES / "absent.txt", ["time", "veam"])
