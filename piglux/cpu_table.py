"""CPU minutes of each bench at each corner, from the log of studies/timed/ngspice."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot", "fast_cold")
RUN = re.compile(r"/([\w.]+)/spec/(\w+)/(tt|slow_cold|fast_hot|fast_cold)(?:_sample_\d+)?(?:/|$)")
CHANNEL = "piglux"


def table(lines):
    """(bench -> corner -> [CPU seconds, runs]) and the lines that name no bench run.

    Benches of the channel's configuration go by their own name, those of
    another configuration by the configuration's name too.
    """
    found = defaultdict(lambda: defaultdict(lambda: [0.0, 0]))
    other = []
    for line in lines:
        words = line.split(maxsplit=3)
        if len(words) != 4:
            raise ValueError(f"not a line of the timing log: {line!r}")
        user, system, _, folder = words
        match = RUN.search(folder)
        if not match:
            other.append(folder)
            continue
        config, bench, corner = match.groups()
        cell = found[bench if config == CHANNEL else f"{config}: {bench}"][corner]
        cell[0] += float(user) + float(system)
        cell[1] += 1
    return found, other


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    args = parser.parse_args(argv)
    lines = [line for line in Path(args.log).read_text().splitlines()
             if line.strip() and not line.startswith("Command")]
    try:
        found, other = table(lines)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| bench | runs | " + " | ".join(CORNERS) + " | all |")
    print("|---|---|" + "---|" * (len(CORNERS) + 1))
    total = 0.0
    for bench in sorted(found, key=lambda name: -sum(cell[0] for cell in found[name].values())):
        cells = found[bench]
        runs = sum(cell[1] for cell in cells.values())
        minutes = [cells[corner][0] / 60 if corner in cells else 0.0 for corner in CORNERS]
        total += sum(minutes)
        print(f"| {bench} | {runs} | " + " | ".join(f"{value:.1f}" for value in minutes) + f" | {sum(minutes):.1f} |")
    print(f"| all | | | | | | {total:.1f} |")
    if other:
        print(f"{len(other)} runs outside a bench's corner folder")
    return 0


if __name__ == "__main__":
    sys.exit(main())
