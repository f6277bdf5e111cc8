#!/usr/bin/env python3
"""Two-tone and compression records of the Verilog-A model at each corner, from the model bench's fit."""

import argparse
import csv
import glob
import json
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
import spectrum  # noqa: E402

FIRST_DBM = -40.0
STEP_DB = 2.0
LAST_DBM = 10.0
# the bench's small-signal reference level, well below any compression
REFERENCE_DBM = -40.0


def one_line(failure):
    return " ".join(str(failure).split()).replace("|", "/")


def find_params(folder, corner):
    found = glob.glob(os.path.join(folder, corner, "**", "model_params.json"), recursive=True)
    if len(found) != 1:
        raise model_fit.FitError(f"{len(found)} model_params.json files under {folder}/{corner}")
    with open(found[0]) as handle:
        fitted = json.load(handle)
    if fitted.get("corner") != corner:
        raise model_fit.FitError(f"{found[0]} holds corner {fitted.get('corner')}, not {corner}")
    missing = [name for name in model_bench.PARAMETERS if name not in fitted.get("params", {})]
    if missing:
        raise model_fit.FitError(f"{found[0]} lacks {', '.join(missing)}")
    return fitted


def sweep_corner(folder, corner, root):
    fitted = find_params(folder, corner)
    work = os.path.abspath(os.path.join(folder, corner, "records"))
    os.makedirs(work, exist_ok=True)
    osdi = model_bench.compile_model(root, work)
    params, vdd = fitted["params"], fitted["vdd"]

    # levels two at a time, so at most two ngspice runs share the machine
    rows = []
    reference = None
    level = FIRST_DBM
    while level <= LAST_DBM:
        pair = [level, level + STEP_DB]
        runs = []
        for pin in pair:
            name = f"twotone_{pin:+05.1f}".replace("+", "p").replace("-", "m").replace(".", "_")
            deck = model_bench.model_deck(f"Okavi model two-tone: 4 and 5 MHz at {pin:g} dBm each, corner {corner}",
                                          osdi, params, vdd, root, model_bench.two_tones(model_bench.side_amplitude(pin)),
                                          model_bench.TWOTONE_ANALYSIS, name + ".dat")
            runs.append((pin, name, model_bench.ngspice(work, name, deck, background=True)))
        done = False
        for pin, name, process in runs:
            row = {"corner": corner, "pin_dbm": pin}
            try:
                model_bench.finish(work, name, process)
                figures = model_bench.twotone_of(os.path.join(work, name + ".dat"))
                os.remove(os.path.join(work, name + ".dat"))
            except (model_bench.BenchError, spectrum.SpectrumError) as failure:
                row["status"] = f"failed: {one_line(failure)}"
                rows.append(row)
                continue
            weaker = min(figures["tone_low_dbm"], figures["tone_high_dbm"])
            pins = min(figures["in_low_dbm"], figures["in_high_dbm"])
            gain = weaker - pins
            if reference is None and abs(pin - REFERENCE_DBM) < 1e-9:
                reference = gain
            row.update({"pout_dbm": weaker, "im3_dbc": figures["im3_dbc"],
                        "im3_product_dbm": weaker + figures["im3_dbc"],
                        "pout_4mhz_dbm": figures["tone_low_dbm"], "pout_5mhz_dbm": figures["tone_high_dbm"],
                        "pin_measured_dbm": pins, "gain_db": gain,
                        "compression_db": (reference - gain) if reference is not None else float("nan"),
                        "status": "ok"})
            rows.append(row)
            if reference is not None and reference - gain >= 1.0:
                done = True
        if reference is None:
            raise model_fit.FitError(f"{corner}: the reference level {REFERENCE_DBM:g} dBm did not run")
        if done:
            break
        level += 2 * STEP_DB
    return fitted, rows


def one_db_point(rows):
    """Input and output power per tone where the gain has fallen 1 dB, interpolated between levels."""
    good = [row for row in rows if row.get("status") == "ok"]
    for before, after in zip(good, good[1:]):
        if before["compression_db"] < 1.0 <= after["compression_db"]:
            share = (1.0 - before["compression_db"]) / (after["compression_db"] - before["compression_db"])
            pin = before["pin_dbm"] + share * (after["pin_dbm"] - before["pin_dbm"])
            pout = before["pout_dbm"] + share * (after["pout_dbm"] - before["pout_dbm"])
            return pin, pout
    return None


def level_row(rows, pin):
    for row in rows:
        if abs(row["pin_dbm"] - pin) < 1e-9 and row.get("status") == "ok":
            return row
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the make target's folder, holding one model bench run per corner")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()
    root = os.getcwd()

    columns = ["corner", "pin_dbm", "pout_dbm", "im3_dbc", "im3_product_dbm", "pout_4mhz_dbm", "pout_5mhz_dbm",
               "pin_measured_dbm", "gain_db", "compression_db", "status"]
    table = ["| corner | gain at -40 dBm (dB) | IM3 at -26 dBm (dBc) | IM3 at -20 dBm (dBc) | "
             "1 dB point in, per tone (dBm) | 1 dB point out, per tone (dBm) | status |",
             "|---|---|---|---|---|---|---|"]
    failed = False
    with open(os.path.join(args.folder, "linearity.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, restval="")
        writer.writeheader()
        for corner in args.corners:
            try:
                fitted, rows = sweep_corner(args.folder, corner, root)
            except (model_fit.FitError, model_bench.BenchError) as failure:
                failed = True
                writer.writerow({"corner": corner, "status": f"failed: {one_line(failure)}"})
                table.append(f"| {corner} | | | | | | failed: {one_line(failure)} |")
                continue
            for row in rows:
                writer.writerow({key: (f"{value:.4f}" if isinstance(value, float) else value)
                                 for key, value in row.items()})
            bad = [row for row in rows if row.get("status") != "ok"]
            failed = failed or bool(bad)
            low = level_row(rows, -40.0)
            m26 = level_row(rows, -26.0)
            m20 = level_row(rows, -20.0)
            point = one_db_point(rows)
            cells = [f"{low['gain_db']:.2f}" if low else "not run",
                     f"{m26['im3_dbc']:.1f}" if m26 else "not run",
                     f"{m20['im3_dbc']:.1f}" if m20 else "not run",
                     f"{point[0]:.1f}" if point else "not reached",
                     f"{point[1]:.1f}" if point else "not reached"]
            status = "ok" if not bad else f"{len(bad)} levels failed: " + "; ".join(
                f"{row['pin_dbm']:g} dBm {row['status']}" for row in bad)
            table.append(f"| {corner} | " + " | ".join(cells) + f" | {status} |")

    with open(os.path.join(args.folder, "table.md"), "w") as handle:
        handle.write("Verilog-A model, parameters fitted by the model bench at each corner (make linearity). "
                     "Two tones at 4 and 5 MHz, 20 us records; IM3 is the worst product against the weaker tone. "
                     "Products below about -120 dBm are the solver's floor at 20 ps steps and reltol 1e-5, "
                     "so the IM3 below -26 dBm per tone is an upper bound (linearity.csv, im3_product_dbm).\n\n")
        handle.write("\n".join(table) + "\n")
    print("\n".join(table))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
