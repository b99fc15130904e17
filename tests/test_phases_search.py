"""The phase bench's search for the codes that give 400 MHz."""

import numpy as np
import pytest

from pll import phases
from pll.runner import RunError


def test_estimate_interpolates_between_the_two_nearest_points():
    points = [(1.0, 300e6), (1.2, 420e6), (1.1, 350e6)]
    # nearest the target are 420 and 350 MHz: vi = 1.1 + 50/70 * 0.1
    assert phases.estimate(points) == pytest.approx(1.1 + 0.1 * 50 / 70)


def test_estimate_refuses_an_oscillator_that_slows_with_vi():
    with pytest.raises(RunError):
        phases.estimate([(1.0, 420e6), (1.2, 380e6)])


def test_codes_for_takes_the_band_that_centres_the_target():
    bottoms = 1.0 + 0.012 * np.arange(32)
    ends = np.column_stack([bottoms, bottoms + 0.015])
    band, fine = phases.codes_for(float(bottoms[20] + 0.0075), ends)
    assert (band, fine) == (20, 8)
    # beyond the top of the table the top band's last fine code is taken
    assert phases.codes_for(5.0, ends) == (31, 15)
