"""Wake-up time: power-down release to the first frame within 1% of a later frame."""

import argparse
import os
import sys
from pathlib import Path

from .frames import FrameError, _vdd, crossings, frames
from .raw import RawError, read_one

TOLERANCE = 0.01


def wake_time(plot, vdd, tolerance=TOLERANCE):
    """Seconds from the pd release to the post-reset sample of the first settled frame."""
    releases = crossings(plot["time"], plot["pd"], vdd / 2, rising=False)
    if len(releases) != 1:
        raise FrameError(f"the transient holds {len(releases)} releases of pd, not 1")
    found = [frame for frame in frames(plot, vdd) if frame.opened > releases[0]]
    if len(found) < 2:
        raise FrameError("fewer than two frames follow the release, so none can be compared with a later one")
    settled = found[-1].out
    if settled == 0:
        raise FrameError("the last frame is exactly zero, so 1% of it means nothing")
    for frame in found[:-1]:
        if abs(frame.out - settled) <= tolerance * abs(settled):
            return frame.post - releases[0], found
    raise FrameError(f"no frame before the last lies within {tolerance:.0%} of it")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?")
    args = parser.parse_args(argv)
    path = Path(args.raw or Path(os.environ.get("SIGNOFF_DIR", ".")) / "frames.raw")
    try:
        seconds, found = wake_time(read_one(path, "transient"), _vdd())
    except (RawError, FrameError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for frame in found:
        print(f"frame at {frame.post * 1e6:.2f} us: out {frame.out:.6f} V")
    print(f"wake_us = {seconds * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
