import numpy as np
import pytest

from piglux import noise


def test_white_noise_variance():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 10e-9)
    assert noise.integrate(frequency, density) == pytest.approx(1e-16 * 1e6, rel=1e-9)


def test_frame_kernel_matches_the_swap_count():
    # 2 sqrt(64) x 2 x 20 pF / 10 pF = 64 times the summing-node noise
    assert noise.frame_noise(1e-10, 0.0) == pytest.approx(64e-5, rel=1e-9)
    assert noise.frame_noise(0.0, 1e-8) == pytest.approx(np.sqrt(2e-8), rel=1e-9)


def test_negative_density_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.array([1.0, 2.0, 3.0]), np.array([1e-9, -1e-9, 1e-9]))
