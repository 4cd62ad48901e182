"""Frame noise estimate from .noise spectra of the channel held in one swap state.

ngspice has no periodic noise analysis, so the figure is an estimate. At every
swap the differential summing-node voltage is frozen into the capacitor charge,
with alternating sign, so the frame sees the summing-node density through the
sampling kernel of its 2N swap instants. The two output samples add the output
noise once each.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import simpson

from .loop import LoopError, check_operating_point
from .raw import RawError, read_one

PHOTODIODE_F = 20e-12
FEEDBACK_F = 10e-12
SWAP_PERIOD_S = 5e-6
FRAME_CYCLES = 32
LOBE_POINTS = 16


class NoiseError(ValueError):
    """The spectra cannot be integrated."""


def _spectrum(frequency, density):
    frequency = np.real(np.asarray(frequency, dtype=float))
    density = np.real(np.asarray(density, dtype=float))
    if len(frequency) < 3 or len(density) != len(frequency) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the sweep needs three or more rising frequencies, each with a density")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("the noise density is negative or not finite")
    return frequency, density


def integrate(frequency, density):
    """Variance from a noise density in V/sqrt(Hz) over the sweep."""
    frequency, density = _spectrum(frequency, density)
    return float(np.trapezoid(density ** 2, frequency))


def kernel(frequency, swaps=2 * FRAME_CYCLES, period=SWAP_PERIOD_S):
    """|sum_k (-1)^k exp(-j 2 pi f k T)|^2 over the swaps, sin^2(pi f M T) / cos^2(pi f T)."""
    if swaps < 2 or swaps % 2:
        raise NoiseError(f"a frame has an even number of swaps, not {swaps}")
    # Measured from the nearest peak (odd multiples of 1/(2T)) the kernel is
    # (sin(pi M u) / sin(pi u))^2, written with sinc so that it stays exact at
    # the peaks, where the quotient form is 0/0.
    offset = np.asarray(frequency, dtype=float) * period - 0.5
    offset -= np.round(offset)
    return (swaps * np.sinc(swaps * offset) / np.sinc(offset)) ** 2


def kernel_variance(frequency, density, swaps=2 * FRAME_CYCLES, period=SWAP_PERIOD_S):
    """Variance of the alternating sum of the swap samples, from a density in V/sqrt(Hz).

    The density is interpolated in log-log onto an even grid of LOBE_POINTS
    points per kernel lobe (1/(M T) wide), from the first to the last frequency.
    """
    frequency, density = _spectrum(frequency, density)
    if frequency[0] <= 0 or np.any(density == 0):
        raise NoiseError("the kernel needs a sweep of positive frequencies and densities")
    step = 1 / (LOBE_POINTS * swaps * period)
    count = int(np.ceil((frequency[-1] - frequency[0]) / step)) + 1
    grid = np.linspace(frequency[0], frequency[-1], max(count, 3))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(density)))
    return float(simpson(power * kernel(grid, swaps, period), x=grid))


def charge_weight(photodiode=PHOTODIODE_F, feedback=FEEDBACK_F):
    # A swap reverses the photodiode across the summing nodes, which moves
    # 2 Cpd Vd into the capacitors. Because the capacitors alternate, the
    # charge frozen at one swap enters the frame twice.
    return 2 * 2 * photodiode / feedback


def frame_noise(sum_variance, out_variance, cycles=FRAME_CYCLES, photodiode=PHOTODIODE_F, feedback=FEEDBACK_F):
    """Plain estimate in V rms: the 2N swap samples taken as independent."""
    weight = charge_weight(photodiode, feedback) * np.sqrt(2 * cycles)
    return float(np.sqrt(weight ** 2 * sum_variance + 2 * out_variance))


def kernel_frame_noise(swap_variance, out_variance, photodiode=PHOTODIODE_F, feedback=FEEDBACK_F):
    """Estimate in V rms from the kernel-weighted variance of the swap samples."""
    return float(np.sqrt(charge_weight(photodiode, feedback) ** 2 * swap_variance + 2 * out_variance))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        check_operating_point(read_one(folder / "noise_op.raw"))
        plots = {name: read_one(folder / f"noise_{name}.raw", "noise spectral density") for name in ("sum", "out")}
        sum_variance = integrate(plots["sum"]["frequency"], plots["sum"]["onoise_spectrum"])
        out_variance = integrate(plots["out"]["frequency"], plots["out"]["onoise_spectrum"])
        swap_variance = kernel_variance(plots["sum"]["frequency"], plots["sum"]["onoise_spectrum"])
    except (RawError, LoopError, NoiseError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sum_node_uv = {np.sqrt(sum_variance) * 1e6:.4g}")
    print(f"out_node_uv = {np.sqrt(out_variance) * 1e6:.4g}")
    print(f"est_uv = {kernel_frame_noise(swap_variance, out_variance) * 1e6:.4g}")
    print(f"plain_uv = {frame_noise(sum_variance, out_variance) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
