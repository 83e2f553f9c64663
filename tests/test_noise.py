import math

import pytest

from measure.noise import integrate_rms
from measure.wave import MeasureError


def single_pole(freq, white=10e-9, pole=1e8):
    return [white / math.sqrt(1 + (f / pole) ** 2) for f in freq]


def test_single_pole_band_integral():
    freq = [10 ** (k / 100) for k in range(0, 1101)]
    density = single_pole(freq)
    low, high, white, pole = 1e3, 1e10, 10e-9, 1e8
    expected = white * math.sqrt(pole * (math.atan(high / pole) - math.atan(low / pole)))
    assert integrate_rms(freq, density, low, high) == pytest.approx(expected, rel=2e-3)


def test_band_edges_matter():
    freq = [10 ** (k / 100) for k in range(0, 1101)]
    density = single_pole(freq)
    assert integrate_rms(freq, density, 1e3, 1e7) < 0.5 * integrate_rms(freq, density, 1e3, 1e10)


def test_band_outside_sweep_fails():
    freq = [10 ** (k / 10) for k in range(30, 80)]
    with pytest.raises(MeasureError):
        integrate_rms(freq, single_pole(freq), 1e2, 1e7)
