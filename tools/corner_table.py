#!/usr/bin/env python3
"""Markdown table of signoff's values.csv files: one line per row, one column per corner."""

import argparse
import csv
import pathlib
import sys


def read_values(paths):
    values = {}
    units = {}
    corners = []
    for path in paths:
        path = pathlib.Path(path)
        if not path.exists():
            raise SystemExit(f"corner_table: no {path}")
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
        if not records:
            raise SystemExit(f"corner_table: {path} holds no values")
        for record in records:
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise SystemExit(f"corner_table: {path}: unreadable line {record}") from None
            corner = record["where"].split(" sample ")[0]
            sample = " sample " in record["where"]
            if corner not in corners:
                corners.append(corner)
            cell = values.setdefault(record["row"], {}).setdefault(corner, {"nominal": None, "samples": []})
            if sample:
                cell["samples"].append(value)
            else:
                cell["nominal"] = value
            units[record["row"]] = record.get("unit", "")
    return values, units, corners


def describe(cell):
    if cell is None:
        return ""
    parts = []
    if cell["nominal"] is not None:
        parts.append(f"{cell['nominal']:.4g}")
    if cell["samples"]:
        low, high = min(cell["samples"]), max(cell["samples"])
        parts.append(f"{low:.4g} to {high:.4g} over {len(cell['samples'])} samples")
    return ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="values.csv files written by signoff run or sim")
    parser.add_argument("--title", default="", help="a line above the table naming the run")
    args = parser.parse_args(argv)
    values, units, corners = read_values(args.values)
    lines = []
    if args.title:
        lines += [args.title, ""]
    lines.append("| row | unit | " + " | ".join(corners) + " |")
    lines.append("|---|---|" + "---|" * len(corners))
    for row in values:
        cells = [describe(values[row].get(corner)) for corner in corners]
        lines.append(f"| {row} | {units[row]} | " + " | ".join(cells) + " |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
