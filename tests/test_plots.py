# ----------------------------------------------------------------------
# test_plots.py    wrdata reader and loop read-out of the pictures
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from launchsize.plots import PlotError, margins, read_loop

HEADER = " frequency       t_real          t_imag\n"
ROW    = " 1.00000000e+00  2.10244133e+03 -1.50500470e-01\n"

# Garbled files and the words of the refusal
GARBLED = {
    "empty":      ("",                                                     "header"),
    "header":     (" frequency  t\n" + ROW,                                "header"),
    "short row":  (HEADER + ROW + " 1.02329299e+00  2.10244133e+03\n",     "columns"),
    "text":       (HEADER + ROW + " 1.02329299e+00  2.1e+03  -nan(ind)\n", "not a number"),
    "not finite": (HEADER + ROW + " 1.02329299e+00  inf  0\n",             "not finite"),
    "one row":    (HEADER + ROW,                                           "two or more"),
    "not rising": (HEADER + ROW + ROW,                                     "rising"),
}


def test_reader_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(PlotError, match="no data file"):
        read_loop(tmp_path / "loop.data")
    for name, (text, words) in GARBLED.items():
        path = tmp_path / f"{name.replace(' ', '_')}.data"
        path.write_text(text)
        with pytest.raises(PlotError, match=words):
            read_loop(path)


def test_margins_of_two_pole_loop_against_hand_calculation():
    # T = A0/((1 + jf/p1)(1 + jf/p2)), p1 = 1 kHz, p2 = 10 MHz,
    # A0 = sqrt(2 (1 + 1e8)) = 14142.1:
    #   |T(10 MHz)| = A0/(sqrt(1 + (1e7/1e3)^2) sqrt(1 + 1)) = 1, so UGF = 10 MHz
    #   phase(10 MHz) = -atan(1e4) - atan(1) = -89.9943 - 45 = -134.9943 deg
    #   PM = 180 - 134.9943 = 45.0057 deg
    # The grid, 20 points a decade from 1.3 Hz, misses 10 MHz on purpose.
    p1, p2 = 1e3, 1e7
    a0 = math.sqrt(2 * (1 + 1e8))
    frequency = 1.3 * 10 ** (np.arange(200) / 20)
    t = a0 / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2))
    ugf_hz, pm_deg = margins(frequency, t)
    assert ugf_hz == pytest.approx(1e7, rel=0.01)
    assert pm_deg == pytest.approx(45.0057, abs=0.5)

    # Whole T negated (positive feedback) or phase mirrored: refused
    for swapped in (-t, np.conj(t)):
        with pytest.raises(PlotError, match="sign"):
            margins(frequency, swapped)

    # Second pole in the right half plane: phase(10 MHz) = -89.9943 + 45,
    # PM = 135.0057 deg, far from the 45 deg above
    t = a0 / ((1 + 1j * frequency / p1) * (1 - 1j * frequency / p2))
    _, pm_deg = margins(frequency, t)
    assert pm_deg == pytest.approx(135.0057, abs=0.5)
    assert abs(pm_deg - 45.0057) > 0.5
