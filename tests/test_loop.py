import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop  # noqa: E402


def test_coefficients_match_the_target_loop():
    coefficients, residue = loop.match_coefficients(samples=20)
    assert coefficients["k1"] == pytest.approx(0.229, abs=0.002)
    assert coefficients["k2"] == pytest.approx(0.781, abs=0.002)
    assert coefficients["kh"] == pytest.approx(0.724, abs=0.002)
    assert residue < 2e-3


def test_dac2b_at_half_period_cannot_match():
    _, residue = loop.match_coefficients(samples=20, dac2b_start=0.5)
    assert residue > 0.05


def test_target_loop_filter_first_samples():
    # L(z) = (0.781 z^-1 - 0.552 z^-2) / (1 - z^-1)^2 gives 0.229 (k - 1) + 0.781 at z^-k.
    assert loop.target_loop_filter(4) == pytest.approx([0.781, 1.010, 1.239, 1.468], abs=1e-9)


def test_enhancement_pole_with_hold_capacitor():
    assert loop.enhancement_pole() == pytest.approx(0.141, abs=0.002)
    assert loop.enhancement_pole(c_s=1e3, r_g=31.25e-9 / 3 / 0.25e-12) == pytest.approx(np.exp(-3), rel=1e-3)


def test_element_values():
    values = loop.elements(k1=0.229, k2=0.781, kh=0.724)
    assert values["r1_ohm"] == pytest.approx(639e3, rel=0.01)
    assert values["c_ff_farad"] == pytest.approx(0.1666e-12, rel=0.01)
    assert values["i_u2_amp"] == pytest.approx(0.2896e-6, rel=0.01)


def test_g1_path_lowers_quantization_noise():
    coefficients, _ = loop.match_coefficients()
    count = 4096
    sine = 2 * 10 ** (-3 / 20) * np.sin(2 * np.pi * 11 / count * np.arange(count))
    with_g1 = loop.sndr_db(loop.simulate(sine, pole=loop.enhancement_pole(), **coefficients)[0], 11, band_fraction=1 / 64)
    without_g1 = loop.sndr_db(loop.simulate(sine, pole=None, **coefficients)[0], 11, band_fraction=1 / 64)
    assert with_g1 > without_g1 + 10


def test_ntf_peak_on_time_is_the_base_ntf_at_half_the_sampling_rate():
    coefficients, _ = loop.match_coefficients()
    assert loop.ntf_peak(**coefficients) == pytest.approx(4 / (1 + 1.219 + 0.448), rel=2e-3)


def test_late_dac_raises_the_ntf_peak():
    coefficients, _ = loop.match_coefficients()
    on_time = loop.ntf_peak(**coefficients)
    two_ns = loop.ntf_peak(**coefficients, retimed_delay=2 / 31.25)
    assert 1.6 < two_ns < 1.75
    assert loop.ntf_peak(**coefficients, retimed_delay=1 / 31.25) < two_ns
    assert two_ns > on_time
