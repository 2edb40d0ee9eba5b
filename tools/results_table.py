#!/usr/bin/env python3
"""Results table of the datasheet"""

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]


class TableError(Exception):
    pass


def read_values(path):
    """Figures of a signoff values.csv by row and corner, every value under a corner kept."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values.csv of signoff")
        for line in reader:
            corner = line["where"].split()[0]
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} at {line['where']} reads {line['value']!r}")
            values.setdefault(line["row"], {}).setdefault(corner, []).append((value, line["unit"], line["where"]))
    if not values:
        raise TableError(f"{path}: no figures")
    return values


def worst(entries, limit):
    """The entry nearest its limit: the least against a minimum, the most against a maximum."""
    if limit.get("min") is not None:
        return min(entries, key=lambda entry: entry[0])
    return max(entries, key=lambda entry: entry[0])


def cell(entries, limit):
    if not entries:
        return "no figure"
    value, unit, _ = worst(entries, limit)
    return f"{value:.4g} {unit}".strip()


def read_limits(path):
    import tomllib
    data = tomllib.loads(Path(path).read_text())
    return {spec["name"]: spec for spec in data.get("spec", [])}


def table(rows, limits, sources):
    """Markdown table: one line for each row and source, a column for each corner."""
    lines = ["| Row | Limit | Netlist | " + " | ".join(CORNERS) + " |", "|---" * (3 + len(CORNERS)) + "|"]
    for name in rows:
        limit = limits.get(name, {})
        bound = []
        if limit.get("min") is not None:
            bound.append(f"at least {limit['min']:g}")
        if limit.get("max") is not None:
            bound.append(f"at most {limit['max']:g}")
        text = " and ".join(bound) or "printed"
        if limit.get("stretch"):
            text += " (stretch)"
        for label, values in sources:
            if name not in values:
                continue
            found = values[name]
            cells = [cell(found.get(corner, []), limit) for corner in CORNERS]
            lines.append(f"| {name} | {text} | {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", nargs="+", required=True, help="limits files, for the bounds")
    parser.add_argument("--values", nargs=2, action="append", metavar=("LABEL", "CSV"), required=True,
                        help="a netlist's label and the values.csv of its run; repeat for each")
    args = parser.parse_args(argv)
    try:
        limits = {}
        for path in args.limits:
            limits.update(read_limits(path))
        sources = [(label, read_values(path)) for label, path in args.values]
        rows = []
        for _, values in sources:
            rows += [name for name in values if name not in rows]
        print(table(rows, limits, sources))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
