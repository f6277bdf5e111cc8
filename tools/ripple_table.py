#!/usr/bin/env python3
"""Supply-ripple sidebands at each corner, from the spectrum figures of a signoff sim of the ripple bench."""

import argparse
import pathlib
import sys

FIGURES = [
    ("supply_ripple_mv", "supply ripple at 1 MHz (mV peak)", "{:.2f}"),
    ("gain_db", "gain (dB)", "{:.3f}"),
    ("ripple_lower_dbc", "sideband at LO + 4 MHz (dBc)", "{:.1f}"),
    ("ripple_upper_dbc", "sideband at LO + 6 MHz (dBc)", "{:.1f}"),
    ("ripple_dbc", "worse ripple sideband (dBc)", "{:.1f}"),
    ("ripple_am_dbc", "AM part (dBc)", "{:.1f}"),
    ("ripple_pm_dbc", "PM part (dBc)", "{:.1f}"),
    ("am_pct_per_v", "gain modulation (% per V)", "{:.2f}"),
    ("pm_deg_per_v", "phase modulation (deg per V)", "{:.1f}"),
    ("carrier_ripple_dbc", "LO +/- 1 MHz against the tone (dBc)", "{:.1f}"),
]


def read_figures(path):
    if not path.is_file():
        raise SystemExit(f"ripple_table: no {path}")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise SystemExit(f"ripple_table: {path}: unreadable line {line!r}") from None
    missing = [name for name, _, _ in FIGURES if name not in figures]
    if missing:
        raise SystemExit(f"ripple_table: {path} has no {', '.join(missing)}")
    return figures


def core_of(run):
    cells = run / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"ripple_table: no {cells}")
    return "extracted" if "okavi_core, extracted by Magic" in cells.read_text() else "schematic"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="the spec folder of signoff sim ripple")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--command", required=True, help="the sim command, for the table's title")
    args = parser.parse_args(argv)

    runs = [args.spec / "ripple" / corner for corner in args.corners]
    figures = [read_figures(run / "post.log") for run in runs]
    cores = {core_of(run) for run in runs}
    if len(cores) != 1:
        raise SystemExit("ripple_table: the runs mix extracted and schematic cores")

    lines = [f"Supply ripple on VDD, {cores.pop()} core, {args.command}", ""]
    lines.append("| figure | " + " | ".join(args.corners) + " |")
    lines.append("|---|" + "---|" * len(args.corners))
    for name, label, form in FIGURES:
        lines.append(f"| {label} | " + " | ".join(form.format(run[name]) for run in figures) + " |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
