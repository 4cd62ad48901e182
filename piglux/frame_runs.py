"""The frames and ambient_hi benches: one single-frame deck for each set-point, side by side.

Run by signoff as a command bench at each corner. Each deck starts from
power-down, whose analog state is that of SLEEP, so every frame follows a
WAKE as in a deck of several frames. The decks run one after another, and
side by side whenever the machine has a core to spare, so a corner's frames
take no longer than one frame when the other benches are done.
"""

import argparse
import sys

from . import benches
from .frames import FrameError, figures, frames
from .model import ModelError, run_side_by_side, signoff_run
from .raw import RawError, read_one

SET_POINTS = {
    "frames": [(0, 0), (6.25, 0), (12.5, 0), (25, 0), (0, 0.3), (6.25, 0.3), (12.5, 0.3), (25, 0.3)],
    "ambient_hi": [(0, 0), (25, 0), (0, 0.5), (25, 0.5)],
}


def run_frames(run, set_points):
    """Every frame of set_points, read from its own deck's transient."""
    decks = [benches.single_frame(led, ambient) for led, ambient in set_points]
    run_side_by_side([(run.folder / deck.name, deck.name, run.place(benches.write(deck))) for deck in decks])
    found = []
    for deck in decks:
        frame = frames(read_one(run.folder / deck.name / "frames.raw", "transient"), run.vdd)
        if len(frame) != 1:
            raise FrameError(f"the {deck.name} deck holds {len(frame)} frames, not 1")
        found += frame
    return found


def bench(name):
    run = signoff_run()
    found = run_frames(run, SET_POINTS[name])
    values = figures(found)
    for frame in found:
        print(f"frame at {frame.post * 1e6:.2f} us: {frame.iled_na:g} nA, {frame.iamb_ua:g} uA, "
              f"out {frame.out:.6f} V, supply {frame.supply_ua:.3f} uA")
    for key, value in values.items():
        print(f"{key} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(SET_POINTS))
    args = parser.parse_args(argv)
    try:
        bench(args.bench)
    except (ModelError, RawError, FrameError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
