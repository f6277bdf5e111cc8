#!/usr/bin/env python3
"""Gain over corners and temperature from the values.csv of a signoff sim sweep."""

import argparse
import csv
import pathlib
import re
import sys

WHERE = re.compile(r"^(?P<corner>\w+) temp=(?P<temp>-?[0-9.]+)$")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="the spec folder of signoff sim gain --at temp=...")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--command", required=True, help="the sim command, for the file's first line")
    parser.add_argument("--row", default="gain_every_corner", help="a row whose figure is gain.gain_db")
    args = parser.parse_args(argv)

    values = args.spec / "values.csv"
    if not values.is_file():
        raise SystemExit(f"gain_temperature: no {values}")
    with values.open(newline="") as handle:
        records = [record for record in csv.DictReader(handle) if record.get("row") == args.row]
    if not records:
        raise SystemExit(f"gain_temperature: {values} holds no {args.row} values")

    # values.csv reads "schematic" in its netlist column here even with the drawn core extracted,
    # so the core is taken from what each run simulated
    kinds = set()
    runs = sorted((args.spec / "gain").glob("*/cells.spice"))
    if len(runs) != len(records):
        raise SystemExit(f"gain_temperature: {len(runs)} runs for {len(records)} values")
    for cells in runs:
        kinds.add("extracted" if "okavi_core, extracted by Magic" in cells.read_text() else "schematic")
    if len(kinds) != 1:
        raise SystemExit("gain_temperature: the runs mix extracted and schematic cores")
    core = kinds.pop()

    lines = []
    for record in records:
        match = WHERE.match(record.get("where", ""))
        if not match:
            raise SystemExit(f"gain_temperature: unreadable place {record.get('where')!r}")
        try:
            gain = float(record["value"])
        except (KeyError, ValueError):
            raise SystemExit(f"gain_temperature: unreadable value in {record}") from None
        lines.append((match["corner"], float(match["temp"]), gain))

    args.out.parent.mkdir(parents=True, exist_ok=True)
    with args.out.open("w", newline="") as handle:
        handle.write(f"# conversion gain, {core} core, {args.command}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp_c", "gain_db", "core"])
        for corner, temp, gain in lines:
            writer.writerow([corner, f"{temp:g}", f"{gain:.4f}", core])
    print(args.out.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
