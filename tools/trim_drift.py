#!/usr/bin/env python3
"""Codes found at 27 C held at -40 C and 85 C: gain and carrier of each trimmed run, as a table.

trim_drift.py FOLDER... reads every trim run under the folders (a command.log of gain_trim or
carrier_trim with its header.spice and cells.spice beside it), runs the gain and the carrier
again with the run's own corner, sample and codes at each temperature, and prints a Markdown
table. A run that fails is written into the table as failed.
"""

import argparse
import os
import pathlib
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402
import trim  # noqa: E402
import trim_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

TEMPERATURES = (-40, 27, 85)
GAIN_BAR_DB = 0.2
CARRIER_BAR_DBM = -55.0


def figures_of(log):
    text = log.read_text(errors="replace")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE)}


def trimmed_runs(folders):
    runs = []
    for folder in folders:
        for log in sorted(pathlib.Path(folder).resolve().glob("**/command.log")):
            figures = figures_of(log)
            header = (log.parent / "header.spice").read_text()
            if "gt_code" not in figures or not re.search(r"^\.temp 27(\.0*)?\s*$", header, re.MULTILINE):
                continue
            runs.append((log.parent, figures))
    return runs


def header_at(source, target, temperature):
    text = source.read_text()
    text, count = re.subn(r"^\.temp .*$", f".temp {temperature}", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{source}: no single .temp line")
    target.write_text(text)


def held(folder, figures, temperature, out, root):
    """Gain and carrier of one trimmed run with its codes held at another temperature."""
    work = out / f"{folder.parent.name}_{folder.name}_{temperature}"
    work.mkdir(parents=True, exist_ok=True)
    # ngspice must start as it did in the trim run, with signoff's .spiceinit in its folder
    init = folder.parents[2] / "spice" / ".spiceinit"
    if not init.exists():
        raise BenchError(f"no {init} beside the trim run")
    shutil.copy(init, work / ".spiceinit")
    header = work / "header.spice"
    header_at(folder / "header.spice", header, temperature)
    vdd = re.search(r"^\.param vdd=(\S+)", header.read_text(), re.MULTILINE)
    environment = {"header": str(header), "netlist": str(folder / "cells.spice"), "vdd": float(vdd.group(1))}
    search = trim_bench.Search(str(work), environment, root)
    gain_code = int(figures["gt_code"])
    carrier_code = int(figures.get("ct_code", 0))
    row = {"gain_db": search.gain(gain_code)}
    row["carrier_dbm"] = trim.dbm(abs(search.carrier(gain_code, carrier_code)))
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--out", default="build/trim_drift/held")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--title", default="Codes found at 27 C, held at the other temperatures")
    args = parser.parse_args(argv)

    root = os.getcwd()
    out = pathlib.Path(args.out).resolve()
    runs = trimmed_runs(args.folders)
    if not runs:
        print("trim_drift: no trimmed run under " + " ".join(args.folders), file=sys.stderr)
        return 2

    def job(item):
        (folder, figures), temperature = item
        try:
            return held(folder, figures, temperature, out, root)
        except (BenchError, trim.TrimError, spectrum.SpectrumError, OSError) as failure:
            return {"error": str(failure)}

    items = [(run, temperature) for run in runs for temperature in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(job, items))

    print(f"## {args.title}\n")
    print("| run | GT | CT | temperature | gain (dB) | carrier (dBm) | gain within 0.2 dB of -6.0 | carrier at or under -55 dBm |")
    print("|---|---|---|---|---|---|---|---|")
    failed = 0
    for ((folder, figures), temperature), row in zip(items, results):
        cells = (f"| {folder.parent.name} {folder.name} | {int(figures['gt_code'])} | "
                 f"{int(figures.get('ct_code', 0))} | {temperature} C |")
        if "error" in row:
            failed += 1
            print(f"{cells} failed | failed | | |")
            print(f"\n{folder.name} at {temperature} C: {row['error']}\n", file=sys.stderr)
            continue
        gain_ok = "yes" if abs(row["gain_db"] - trim.TARGET_DB) <= GAIN_BAR_DB else "no"
        carrier_ok = "yes" if row["carrier_dbm"] <= CARRIER_BAR_DBM else "no"
        print(f"{cells} {row['gain_db']:.3f} | {row['carrier_dbm']:.1f} | {gain_ok} | {carrier_ok} |")
    if failed:
        print(f"\n{failed} runs failed; their logs are under {out}.")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
