"""Phase margin of a loop from the .ac return ratio that a loop deck writes.

Each deck settles the channel first and holds its floating nodes, so the
operating point is checked before any margin is read: an output more than
10 mV from vocm means the amplifier was not at its working point.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .raw import RawError, read_one

OP_TOLERANCE_V = 0.010


class LoopError(ValueError):
    """The loop cannot be judged from these files."""


def check_operating_point(plot, tolerance=OP_TOLERANCE_V):
    """The largest distance of outp and outn from vocm; raises where it is too far."""
    values = {name: float(np.real(plot[name][0])) for name in ("outp", "outn", "vocm")}
    worst = max(abs(values["outp"] - values["vocm"]), abs(values["outn"] - values["vocm"]))
    if worst > tolerance:
        raise LoopError(f"operating point is off: outp {values['outp']:.4f} V, outn {values['outn']:.4f} V, "
                        f"vocm {values['vocm']:.4f} V ({worst * 1e3:.1f} mV away, limit {tolerance * 1e3:.0f} mV)")
    return worst


def margin(frequency, loopgain):
    """(phase margin in degrees, crossover in Hz, low-frequency gain in dB) of a return ratio T."""
    frequency = np.real(np.asarray(frequency))
    loopgain = np.asarray(loopgain, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise LoopError("the sweep needs three or more rising frequencies")
    magnitude = np.abs(loopgain)
    if not np.all(magnitude > 0):
        raise LoopError("the return ratio is zero somewhere in the sweep")
    phase = np.degrees(np.unwrap(np.angle(loopgain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise LoopError(f"the return ratio starts at {phase[0]:.0f} deg: the loop is not negative feedback at low frequency")
    decibels = 20 * np.log10(magnitude)
    if decibels[0] <= 0:
        raise LoopError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(decibels <= 0)[0]
    if not len(below):
        raise LoopError("the loop gain never falls to 1 within the sweep")
    high = below[0]
    low = high - 1
    fraction = decibels[low] / (decibels[low] - decibels[high])
    logf = np.log10(frequency[low]) + fraction * (np.log10(frequency[high]) - np.log10(frequency[low]))
    crossing_phase = phase[low] + fraction * (phase[high] - phase[low])
    return 180 + crossing_phase, 10 ** logf, decibels[0]


def judge(folder, prefix):
    check_operating_point(read_one(Path(folder) / f"{prefix}_op.raw"))
    plot = read_one(Path(folder) / f"{prefix}_ac.raw", "ac")
    return margin(plot["frequency"], plot["loopgain"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--common-mode", action="store_true", help="the common-mode loop deck")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    states = [("cm", "pm_deg")] if args.common_mode else [("ota_int", "pm_deg"), ("ota_reset", "pm_reset_deg")]
    lines = []
    try:
        for prefix, name in states:
            phase, crossover, dc = judge(args.folder, prefix)
            lines += [f"{name} = {phase:.4g}", f"{prefix}_fc_khz = {crossover / 1e3:.4g}", f"{prefix}_t0_db = {dc:.4g}"]
    except (RawError, LoopError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
