import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.special import sici

from piglux import noise

CASES = Path(__file__).parent / "cases"
SWAPS = 64
PERIOD = 5e-6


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


# sampling kernel

def swap_sum(frequency):
    instants = np.arange(SWAPS) * PERIOD
    signs = (-1.0) ** np.arange(SWAPS)
    return np.abs(np.exp(-2j * np.pi * np.outer(frequency, instants)) @ signs) ** 2


def test_kernel_is_the_alternating_swap_sum():
    frequency = np.array([1e3, 37e3, 99e3, 100.5e3, 151e3, 299.9e3, 1.234e6, 17.77e6])
    assert noise.kernel(frequency) == pytest.approx(swap_sum(frequency), rel=1e-9)


def test_kernel_peaks_at_odd_harmonics_of_half_the_swap_rate():
    assert noise.kernel([100e3, 300e3, 9.9e6]) == pytest.approx([SWAPS ** 2] * 3, rel=1e-12)
    lobe = 1 / (SWAPS * PERIOD)
    assert noise.kernel([0.0, 200e3, 100e3 + lobe, 300e3 - 2 * lobe]) == pytest.approx([0] * 4, abs=1e-9)


def test_odd_swap_count_fails():
    with pytest.raises(noise.NoiseError):
        noise.kernel([1e3], swaps=63)


def test_white_density_averages_to_the_swap_count():
    # 10 MHz is 100 periods of the kernel's half, so the kernel averages to M
    frequency = np.logspace(1, 7, 121)
    density = np.full_like(frequency, 10e-9)
    assert noise.kernel_variance(frequency, density) == pytest.approx(1e-16 * SWAPS * 1e7, rel=1e-6)


def flicker_autocorrelation(tau, level, low, high):
    """R(tau) of a density level/f between low and high, in V^2."""
    tau = np.asarray(tau, dtype=float)
    result = np.full_like(tau, level * np.log(high / low))
    lag = tau > 0
    result[lag] = level * (sici(2 * np.pi * high * tau[lag])[1] - sici(2 * np.pi * low * tau[lag])[1])
    return result


def test_flicker_density_matches_the_time_domain_sum():
    level, low, high = 1e-12, 10.0, 1e7
    frequency = np.logspace(1, 7, 121)
    variance = noise.kernel_variance(frequency, np.sqrt(level / frequency))
    index = np.arange(SWAPS)
    signs = (-1.0) ** index
    lags = np.abs(index[:, None] - index[None, :]) * PERIOD
    expected = signs @ flicker_autocorrelation(lags, level, low, high) @ signs
    assert variance == pytest.approx(expected, rel=1e-5)
    # the alternation removes most of the flicker that the plain sum counts
    assert variance < 0.5 * SWAPS * level * np.log(high / low)


def test_kernel_estimate_equals_plain_for_white_noise():
    assert noise.kernel_frame_noise(SWAPS * 1e-10, 1e-8) == pytest.approx(noise.frame_noise(1e-10, 1e-8), rel=1e-12)


def test_kernel_needs_positive_frequencies_and_densities():
    with pytest.raises(noise.NoiseError):
        noise.kernel_variance(np.array([0.0, 1e3, 1e4]), np.full(3, 1e-8))
    with pytest.raises(noise.NoiseError):
        noise.kernel_variance(np.array([1e2, 1e3, 1e4]), np.array([1e-8, 0.0, 1e-8]))
    with pytest.raises(noise.NoiseError):
        noise.kernel_variance(np.array([1e2, 1e3, 1e4]), np.array([1e-8, np.nan, 1e-8]))


# post script

def _noise_file(path, frequency, density):
    lines = ["Title: noise", "Date: test", "Plotname: Noise Spectral Density Curves", "Flags: real", "No. Variables: 2",
             f"No. Points: {len(frequency)}", "Variables:", "\t0\tfrequency\tfrequency", "\t1\tonoise_spectrum\tvoltage", "Values:"]
    for index, (f, d) in enumerate(zip(frequency, density)):
        lines += [f" {index}\t{f:.12e}", f"\t{d:.12e}"]
    path.write_text("\n".join(lines) + "\n")


def _folder(folder):
    frequency = np.logspace(1, 7, 121)
    _noise_file(folder / "noise_sum.raw", frequency, np.full_like(frequency, 10e-9))
    _noise_file(folder / "noise_out.raw", frequency, np.full_like(frequency, 1e-9))
    shutil.copy(CASES / "good_op_raw.txt", folder / "noise_op.raw")


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


def test_main_prints_both_estimates(tmp_path, capsys):
    _folder(tmp_path)
    assert noise.main([str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    # 10 nV/sqrt(Hz) over 10 MHz: 31.6 uV at the summing node, 64 times that
    # in the frame, and 2 x (3.16 uV)^2 from the output samples
    expected = np.sqrt((64 * np.sqrt(1e-16 * 1e7)) ** 2 + 2 * 1e-18 * 1e7) * 1e6
    assert values["sum_node_uv"] == pytest.approx(31.62, rel=1e-3)
    assert values["est_uv"] == pytest.approx(expected, rel=1e-3)
    assert values["plain_uv"] == pytest.approx(expected, rel=1e-3)


def test_main_fails_without_the_summing_node_spectrum(tmp_path, capsys):
    _folder(tmp_path)
    (tmp_path / "noise_sum.raw").unlink()
    assert noise.main([str(tmp_path)]) == 1
    assert "est_uv" not in capsys.readouterr().out


def test_main_fails_on_a_garbled_spectrum(tmp_path):
    _folder(tmp_path)
    text = (tmp_path / "noise_sum.raw").read_text().replace("1.000000000000e-08", "1.0e-08x", 1)
    (tmp_path / "noise_sum.raw").write_text(text)
    assert noise.main([str(tmp_path)]) == 1
