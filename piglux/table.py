"""Results table by corner from a signoff run's values.csv, for the README and datasheet.

With --compare, a second run's values (the schematic run beside an extracted
one) are printed in parentheses wherever they differ by more than 0.1%.
--format rst writes the same rows as a reStructuredText list-table.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from .corners import worst

CORNERS = ("tt", "slow_cold", "fast_hot", "fast_cold")


def limits(config):
    """{row: (min, max, stretch)} from the configuration and the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    found = limits(data["include"]) if "include" in data else {}
    for row in data.get("spec", []):
        found[row["name"]] = (row.get("min"), row.get("max"), row.get("stretch", False))
    return found


def read(values):
    """{row: {where: value}}, {row: unit} and {row: netlists}; mismatch statistics keep their own label."""
    table, units, netlists = {}, {}, {}
    with open(values, newline="") as stream:
        for entry in csv.DictReader(stream):
            netlists.setdefault(entry["row"], set()).add(entry.get("netlist") or "schematic")
            where = entry["where"]
            corner = where.split(",")[0].split(" ")[0]
            label = corner if "sigma" not in where else f"{corner} ({where.split(', ', 1)[1]})"
            table.setdefault(entry["row"], {}).setdefault(label, []).append(float(entry["value"]))
            units[entry["row"]] = entry["unit"]
    return table, units, netlists


def source(netlists):
    """'extracted' when any run of the row used an extracted netlist."""
    return "schematic" if netlists <= {"schematic"} else "extracted"


def corner_values(measured, corner):
    return [value for label, found in measured.items() if label.split(" ")[0] == corner for value in found]


def differs(first, second):
    if len(first) != len(second):
        return True
    return any(abs(a - b) > 1e-3 * max(abs(a), abs(b), 1e-12) for a, b in zip(first, second))


def rows(config, values, compare=None, label=None):
    """One list of cells a row: name, limit, unit, the corners, worst and status.

    label names what the run simulated, in place of the values' netlist
    column; signoff writes "schematic" there for any bench with a cell that
    has no layout, as the bias in the channel's benches.
    """
    bounds = limits(config)
    table, units, netlists = read(values)
    other = read(compare)[0] if compare else {}
    found = []
    for name, (low, high, stretch) in bounds.items():
        limit = " to ".join(f"{bar:g}" for bar in (low, high) if bar is not None)
        limit = (f">= {low:g}" if high is None else f"<= {high:g}" if low is None else limit) + " (stretch)" * stretch
        measured = table.get(name)
        if not measured:
            found.append([name, limit, ""] + [""] * len(CORNERS) + ["", "not measured"])
            continue
        cells = []
        for corner in CORNERS:
            numbers = corner_values(measured, corner)
            cell = " / ".join(f"{value:.4g}" for value in numbers)
            beside = corner_values(other.get(name, {}), corner)
            if numbers and beside and differs(numbers, beside):
                cell += " (" + " / ".join(f"{value:.4g}" for value in beside) + ")"
            cells.append(cell)
        pairs = [(label, value) for label, found in measured.items() for value in found]
        place, value = worst(pairs, low, high)
        met = (low is None or value >= low) and (high is None or value <= high)
        found.append([name, limit, units.get(name, "")] + cells
                     + [f"{value:.4g} at {place}", f"{'met' if met else 'missed'}, {label or source(netlists[name])}"])
    return found


HEADER = ["row", "limit", "unit", *CORNERS, "worst", "status"]


def markdown(config, values, compare=None, label=None):
    lines = ["| " + " | ".join(HEADER) + " |", "|---" * len(HEADER) + "|"]
    for cells in rows(config, values, compare, label):
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def rst(config, values, compare=None, label=None):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADER] + rows(config, values, compare, label):
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}".rstrip() for cell in cells[1:])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/piglux.toml")
    parser.add_argument("--values", default="build/signoff/piglux/spec/values.csv")
    parser.add_argument("--compare", help="values.csv of a second run, printed beside where it differs")
    parser.add_argument("--format", choices=("markdown", "rst"), default="markdown")
    parser.add_argument("--label", help="what the run simulated, for the status column (default: the netlist column)")
    args = parser.parse_args(argv)
    write = rst if args.format == "rst" else markdown
    try:
        sys.stdout.write(write(args.config, args.values, args.compare, args.label))
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
