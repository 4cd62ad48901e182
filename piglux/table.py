"""Results table by corner from a signoff run's values.csv, for the README and datasheet."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from .corners import worst

CORNERS = ("tt", "slow_cold", "fast_hot")


def limits(config):
    """{row: (min, max, stretch)} from the configuration and the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    found = limits(data["include"]) if "include" in data else {}
    for row in data.get("spec", []):
        found[row["name"]] = (row.get("min"), row.get("max"), row.get("stretch", False))
    return found


def read(values):
    """{row: {where: value}} and {row: unit}; mismatch statistics keep their own label."""
    table, units = {}, {}
    with open(values, newline="") as stream:
        for entry in csv.DictReader(stream):
            where = entry["where"]
            corner = where.split(",")[0].split(" ")[0]
            label = corner if "sigma" not in where else f"{corner} ({where.split(', ', 1)[1]})"
            table.setdefault(entry["row"], {}).setdefault(label, []).append(float(entry["value"]))
            units[entry["row"]] = entry["unit"]
    return table, units


def markdown(config, values, source="schematic"):
    bounds = limits(config)
    table, units = read(values)
    lines = ["| row | limit | unit | tt | slow_cold | fast_hot | worst | status |", "|---|---|---|---|---|---|---|---|"]
    for name, (low, high, stretch) in bounds.items():
        limit = " to ".join(f"{bar:g}" for bar in (low, high) if bar is not None)
        limit = (f">= {low:g}" if high is None else f"<= {high:g}" if low is None else limit) + " (stretch)" * stretch
        measured = table.get(name)
        if not measured:
            lines.append(f"| {name} | {limit} | | | | | | not measured |")
            continue
        cells = []
        for corner in CORNERS:
            numbers = [value for label, found in measured.items() if label.split(" ")[0] == corner for value in found]
            cells.append(" / ".join(f"{value:.4g}" for value in numbers) if numbers else "")
        pairs = [(label, value) for label, found in measured.items() for value in found]
        place, value = worst(pairs, low, high)
        met = (low is None or value >= low) and (high is None or value <= high)
        lines.append(f"| {name} | {limit} | {units.get(name, '')} | " + " | ".join(cells)
                     + f" | {value:.4g} at {place} | {'met' if met else 'missed'}, {source} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/piglux.toml")
    parser.add_argument("--values", default="build/signoff/piglux/spec/values.csv")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(markdown(args.config, args.values))
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
