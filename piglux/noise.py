"""Frame noise estimate from .noise spectra of the channel held in one swap state.

ngspice has no periodic noise analysis, so the figure is an estimate. At every
swap the differential summing-node voltage is frozen into the capacitor charge;
because the capacitors alternate, each of the 2N swaps enters the frame twice,
scaled by 2 Cpd / Cf. The two output samples add the output noise once each.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .loop import LoopError, check_operating_point
from .raw import RawError, read_one

PHOTODIODE_F = 20e-12
FEEDBACK_F = 10e-12


class NoiseError(ValueError):
    """The spectra cannot be integrated."""


def integrate(frequency, density):
    """Variance from a noise density in V/sqrt(Hz) over the sweep."""
    frequency = np.real(np.asarray(frequency, dtype=float))
    density = np.real(np.asarray(density, dtype=float))
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the sweep needs three or more rising frequencies")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("the noise density is negative or not finite")
    return float(np.trapezoid(density ** 2, frequency))


def frame_noise(sum_variance, out_variance, cycles=32, photodiode=PHOTODIODE_F, feedback=FEEDBACK_F):
    """Differential output noise of one frame, in V rms."""
    swaps = 2 * cycles
    weight = 2 * np.sqrt(swaps) * 2 * photodiode / feedback
    return float(np.sqrt(weight ** 2 * sum_variance + 2 * out_variance))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        check_operating_point(read_one(folder / "noise_op.raw"))
        spectra = {}
        for name in ("sum", "out"):
            plot = read_one(folder / f"noise_{name}.raw", "noise spectral density")
            spectra[name] = integrate(plot["frequency"], plot["onoise_spectrum"])
        estimate = frame_noise(spectra["sum"], spectra["out"])
    except (RawError, LoopError, NoiseError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sum_node_uv = {np.sqrt(spectra['sum']) * 1e6:.4g}")
    print(f"out_node_uv = {np.sqrt(spectra['out']) * 1e6:.4g}")
    print(f"est_uv = {estimate * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
