"""Frame figures from a transient of the whole channel.

The deck writes frames.raw with the sequencer's rst and sample, the two sampler
outputs sp and sn, the bench set-points iled_set (nA as volts) and iamb_set
(uA as volts), and the IP's supply current isup.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .raw import RawError, read_one

GAIN_V_PER_NA_CYCLE = 1e-3  # 2 T_on / Cf = 2 x 5 us / 10 pF
FULL_SCALE_V = 0.8
HOLD_DELAY = 0.3e-6  # sampler is open by then


class FrameError(ValueError):
    """The transient does not hold the frames that the bench should have run."""


@dataclass
class Frame:
    opened: float
    post: float
    end: float
    out: float
    iled_na: float
    iamb_ua: float
    supply_ua: float


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise FrameError(f"{when * 1e6:.3f} us lies outside the transient")
    return float(np.interp(when, time, value))


def _average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise FrameError("the averaging window holds too few points")
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def frames(plot, vdd):
    """Every complete frame: reset opening, post-reset sample, end sample."""
    time = plot["time"]
    if len(time) < 10 or np.any(np.diff(time) < 0):
        raise FrameError("the transient has too few points or runs backwards")
    level = vdd / 2
    opens = crossings(time, plot["rst"], level, rising=False)
    closes = crossings(time, plot["rst"], level, rising=True)
    falls = crossings(time, plot["sample"], level, rising=False)
    differential = plot["sp"] - plot["sn"]
    found = []
    for opened in opens:
        later = closes[closes > opened]
        closed = later[0] if len(later) else time[-1]
        inside = falls[(falls > opened) & (falls < closed)]
        if len(later) == 0 and len(inside) < 2:
            break  # the run ended inside this frame
        if len(inside) != 2:
            raise FrameError(f"the frame opened at {opened * 1e6:.2f} us holds {len(inside)} samples, not 2")
        post, end = inside
        out = _at(time, differential, end + HOLD_DELAY) - _at(time, differential, post + HOLD_DELAY)
        supply = _average(time, plot["isup"], opened, end) * 1e6 if "isup" in plot else float("nan")
        found.append(Frame(opened, post, end, out, _at(time, plot["iled_set"], end), _at(time, plot["iamb_set"], end), supply))
    if not found:
        raise FrameError("the transient holds no complete frame")
    return found


def _one(found, iled_na, iamb_ua):
    chosen = [frame for frame in found if abs(frame.iled_na - iled_na) < 1e-3 and abs(frame.iamb_ua - iamb_ua) < 1e-4]
    if len(chosen) != 1:
        raise FrameError(f"expected one frame at {iled_na} nA and {iamb_ua} uA, found {len(chosen)}")
    return chosen[0]


def figures(found, cycles=32):
    """Gain, ambient shift, worst error and active current of a set of frames."""
    leds = sorted({frame.iled_na for frame in found})
    for ambient in sorted({frame.iamb_ua for frame in found}):
        for led in leds:
            _one(found, led, ambient)
    gain = GAIN_V_PER_NA_CYCLE * cycles
    values = {}
    for frame in found:
        values[f"out_{frame.iled_na:g}n_{frame.iamb_ua:g}u_v".replace(".", "p")] = frame.out
    top = max(frame.iled_na for frame in found)
    reference = _one(found, top, 0.0)
    values["out_25n_v" if top == 25 else f"out_{top:g}n_v"] = reference.out
    measured_gain = reference.out / top if top else float("nan")
    values["gain_mv_per_na"] = measured_gain * 1e3
    values["error_fs_pct"] = max(abs(frame.out - gain * frame.iled_na) for frame in found) / (FULL_SCALE_V * cycles / 32) * 100
    ambients = sorted({frame.iamb_ua for frame in found if frame.iamb_ua > 0})
    if ambients:
        if not measured_gain > 0:
            raise FrameError("the largest LED frame gives no positive output, so no shift can be referred to LED current")
        shifts = []
        for frame in found:
            if frame.iamb_ua > 0:
                dark = _one(found, frame.iled_na, 0.0)
                shifts.append(abs(frame.out - dark.out) / measured_gain)
        values["shift_na"] = max(shifts)
    values["active_ua"] = reference.supply_ua
    return values


def dark_figure(found, cycles=4):
    """End minus post-reset sample of the first frame, scaled to 32 cycles, in mV."""
    return found[0].out * 32 / cycles * 1e3


def ambient_shift_figure(found, cycles=4):
    """Ambient frame minus dark frame, referred to LED current and scaled to 32 cycles, in nA."""
    dark = _one(found, 0.0, 0.0)
    lit = [frame for frame in found if frame.iled_na == 0 and frame.iamb_ua > 0]
    if len(lit) != 1:
        raise FrameError(f"expected one dark frame with ambient, found {len(lit)}")
    # Scaled to 32 cycles as out_mv is, the shift grows by 32/cycles, and it is
    # referred through the 32-cycle gain of 32 mV/nA. The two factors cancel,
    # so the short frame's shift divided by its own ideal gain (1 mV/nA a
    # cycle) is the figure. Like out_mv, this takes the shift to grow in
    # proportion to the cycles.
    shift_v = (lit[0].out - dark.out) * 32 / cycles
    return shift_v / (GAIN_V_PER_NA_CYCLE * 32)


def _vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise FrameError("SIGNOFF_VDD is not set to the corner's supply") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("raw", nargs="?", help="raw file (default: frames.raw in $SIGNOFF_DIR)")
    parser.add_argument("--dark", action="store_true",
                        help="four-cycle frames, dark and then with ambient: print out_mv and ambient_shift_na")
    parser.add_argument("--cycles", type=int, default=None)
    args = parser.parse_args(argv)
    path = Path(args.raw or Path(os.environ.get("SIGNOFF_DIR", ".")) / "frames.raw")
    try:
        found = frames(read_one(path, "transient"), _vdd())
        if args.dark:
            cycles = args.cycles or 4
            values = {"out_mv": dark_figure(found, cycles), "ambient_shift_na": ambient_shift_figure(found, cycles)}
        else:
            values = figures(found, args.cycles or 32)
    except (RawError, FrameError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for frame in found:
        print(f"frame at {frame.post * 1e6:.2f} us: {frame.iled_na:g} nA, {frame.iamb_ua:g} uA, out {frame.out:.6f} V, supply {frame.supply_ua:.3f} uA")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
