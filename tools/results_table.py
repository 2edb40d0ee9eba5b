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


# Rows that signoff leaves out of values.csv when a run of theirs stopped: bench folder, log and figure
RUN_FIGURES = {
    "dc": ("dc", "command.log", "error_fs", "FS"),
    "agreement": ("dc", "command.log", "rms_error_pct", "%"),
}


def read_runs(spec_folder, values):
    """Figures of the dc runs (error and agreement) from their own folders, added where values.csv has none;
    a dc run of a mismatch sample counts for dc_mismatch, and a run that printed nothing is left out."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise TableError(f"{spec_folder}: no such runs folder")
    listed = {name: set(corners) for name, corners in values.items()}
    if not any((spec_folder / bench).is_dir() for bench, _, _, _ in RUN_FIGURES.values()):
        raise TableError(f"{spec_folder}: no folder of the dc bench")
    for row, (bench, log, figure, unit) in RUN_FIGURES.items():
        folder = spec_folder / bench
        if not folder.is_dir():
            continue
        for run in sorted(folder.iterdir()):
            if "_sample_" in run.name and row != "dc":
                continue
            name = "dc_mismatch" if "_sample_" in run.name else row
            if any(run.name.startswith(corner + "_") for corner in listed.get(name, ())):
                continue
            text = (run / log).read_text(errors="replace") if (run / log).is_file() else ""
            found = [line.split("=", 1)[1] for line in text.splitlines() if line.split("=", 1)[0].strip() == figure]
            if not found:
                continue
            try:
                value = float(found[-1])
            except ValueError:
                raise TableError(f"{run / log}: {figure} reads {found[-1].strip()!r}")
            corner = next((corner for corner in CORNERS if run.name.startswith(corner + "_")), None)
            if corner is None:
                raise TableError(f"{run}: no corner in the folder's name")
            values.setdefault(name, {}).setdefault(corner, []).append((value, unit, run.name))
    return values


def worst(entries, limit):
    """The entry nearest its limit: the least against a minimum, the most against a maximum."""
    if limit.get("min") is not None:
        return min(entries, key=lambda entry: entry[0])
    return max(entries, key=lambda entry: entry[0])


def cell(entries, limit, corner="tt"):
    if not entries:
        if corner != "tt" and limit.get("corners") == ["tt"]:
            return "tt only"
        if corner != "tt" and limit.get("samples"):
            return "samples at tt"
        return "no figure"
    value, unit, _ = worst(entries, limit)
    return f"{value:.4g} {unit}".strip()


def read_limits(path):
    import tomllib
    data = tomllib.loads(Path(path).read_text())
    return {spec["name"]: spec for spec in data.get("spec", [])}


def table(rows, limits, sources, drawn=None):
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
            if drawn is not None and name not in drawn:
                if label != sources[0][0]:
                    continue
                label = "schematic, no drawn block"
            cells = [cell(found.get(corner, []), limit, corner) for corner in CORNERS]
            lines.append(f"| {name} | {text} | {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", nargs="+", required=True, help="limits files, for the bounds")
    parser.add_argument("--values", nargs=2, action="append", metavar=("LABEL", "CSV"), required=True,
                        help="a netlist's label and the values.csv of a run; repeat for each, a label as often as it has runs")
    parser.add_argument("--runs", nargs=2, action="append", metavar=("LABEL", "SPEC"), default=[],
                        help="a label of --values and a spec folder holding dc runs")
    parser.add_argument("--drawn", help="comma-separated rows whose benches hold the drawn block; the other rows "
                        "are given once, from the first --values")
    args = parser.parse_args(argv)
    try:
        limits = {}
        for path in args.limits:
            limits.update(read_limits(path))
        sources = []
        for label, path in args.values:
            found = read_values(path)
            same = [values for name, values in sources if name == label]
            if same:
                for row, corners in found.items():
                    for corner, entries in corners.items():
                        same[0].setdefault(row, {}).setdefault(corner, []).extend(entries)
            else:
                sources.append((label, found))
        for label, folder in args.runs:
            matching = [values for name, values in sources if name == label]
            if not matching:
                raise TableError(f"--runs names {label}, which no --values gives")
            read_runs(folder, matching[0])
        rows = [name for name in limits if any(name in values for _, values in sources)]
        for _, values in sources:
            rows += [name for name in values if name not in rows]
        drawn = set(args.drawn.split(",")) if args.drawn else None
        print(table(rows, limits, sources, drawn))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
