#!/usr/bin/env python3
"""Datasheet plots from sign-off and make-target outputs."""

import argparse
import csv
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spectrum  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LO = 200e6
SIZE = (6.4, 3.6)
DPI = 100
SIZE_LIMIT = 200_000


class InputError(Exception):
    pass


def need(path):
    path = pathlib.Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise InputError(f"missing or empty input {path}")
    return path


def load_record(path, names):
    try:
        record = spectrum.load_wrdata(str(need(path)))
    except spectrum.SpectrumError as error:
        raise InputError(str(error)) from None
    missing = [name for name in names if name not in record]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")
    return record


def read_csv(path, columns):
    with need(path).open(newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise InputError(f"{path}: no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")
    table = []
    for row in rows:
        entry = dict(row)
        for column in columns:
            if column == "corner":
                continue
            try:
                entry[column] = float(row[column])
            except (TypeError, ValueError):
                raise InputError(f"{path}: unreadable {column} in {row}") from None
            if not math.isfinite(entry[column]):
                raise InputError(f"{path}: non-finite {column} in {row}")
        table.append(entry)
    return table


def read_figures(path):
    """name = number lines, as the benches print them."""
    figures = {}
    for line in need(path).read_text().splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            continue
    return figures


def core_of(path):
    """Which core a sign-off run simulated, from the cells it was given."""
    cells = pathlib.Path(path).parent / "cells.spice"
    if not cells.is_file():
        raise InputError(f"no {cells} beside {path}, so the core's netlist is unknown")
    return "extracted core" if "okavi_core, extracted by Magic" in cells.read_text() else "schematic core"


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise InputError(f"{path} is {size} bytes, over {SIZE_LIMIT}")
    print(f"wrote {path} ({size // 1024} kB)")


# two-tone spectrum

def output_spectrum(record, settle, points):
    """Output spectrum in dBm per tone into 100 ohm over the longest whole number of microseconds."""
    time = record["time"]
    window = math.floor((time[-1] - settle) * 1e6 + 1e-6) * 1e-6
    if window < 1e-6:
        raise InputError(f"record of {time[-1] * 1e6:.2f} us holds no whole microsecond after {settle * 1e9:.0f} ns")
    start = time[-1] - window
    out = spectrum.resample(time, record["v(rfp)"] - record["v(rfn)"], start, window, points)
    frequency = np.fft.rfftfreq(points, window / points)
    peak = 2.0 * np.abs(np.fft.rfft(out)) / points
    level = 10.0 * np.log10(np.maximum(peak, 1e-12) ** 2 / 200.0 / 1e-3)
    arguments = argparse.Namespace(start=start, window=window, points=points, lo=LO, tones=(4e6, 5e6))
    im3 = spectrum.measure_twotone(record, arguments)["im3_dbc"]
    return frequency, level, im3, window


def plot_spectrum(path, label, colour, settle, points, out):
    if label is None:
        label = f"transistors, {core_of(path)}"
    record = load_record(path, ("time", "v(rfp)", "v(rfn)", "v(bbp)", "v(bbn)"))
    frequency, level, im3, window = output_spectrum(record, settle, points)
    floor = -140
    band = (frequency > 188e6) & (frequency < 212e6) & (level > floor)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.vlines(frequency[band] / 1e6, floor, level[band], color=colour, linewidth=1.0)
    axis.set_ylim(floor, 0)
    axis.set_xlim(188, 212)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output per bin (dBm)")
    axis.grid(alpha=0.3)
    axis.set_title(f"Two tones at 4 and 5 MHz, -26 dBm each, tt, {label}\n"
                   f"IM3 {im3:.1f} dBc, {window * 1e6:.0f} us window", fontsize=10)
    save(figure, out)


def plot_twotone(args):
    # the same grid as the twotone bench's measurement, so the title's IM3 is the bench's
    plot_spectrum(args.twotone, None, "tab:blue", args.settle, 1 << 14, args.out / "twotone.png")


def plot_twotone_model(args):
    # likewise the model bench's grid
    plot_spectrum(args.model_twotone, "model", "tab:orange", args.settle, 1 << 19, args.out / "twotone_model.png")


# linearity against input level

def plot_linearity(args):
    table = read_csv(args.linearity, ("corner", "pin_dbm", "pout_dbm", "im3_dbc"))
    figure, (power, im3) = plt.subplots(1, 2, figsize=SIZE)
    absent = [corner for corner in CORNERS if corner not in {row["corner"] for row in table}]
    if absent:
        raise InputError(f"{args.linearity}: no {', '.join(absent)} rows")
    order = {name: index for index, name in enumerate(CORNERS)}
    corners = sorted({row["corner"] for row in table}, key=lambda name: (order.get(name, len(order)), name))
    for corner in corners:
        rows = sorted((row for row in table if row["corner"] == corner), key=lambda row: row["pin_dbm"])
        pin = [row["pin_dbm"] for row in rows]
        colour = COLOURS.get(corner)
        power.plot(pin, [row["pout_dbm"] for row in rows], marker=".", color=colour, label=corner)
        im3.plot(pin, [row["im3_dbc"] for row in rows], marker=".", color=colour, label=corner)
    power.set_xlabel("input per tone (dBm)")
    power.set_ylabel("output per tone (dBm)")
    im3.set_xlabel("input per tone (dBm)")
    im3.set_ylabel("IM3 (dBc)")
    im3.axhline(-40, color="grey", linestyle="--", linewidth=0.8)
    for axis in (power, im3):
        for level in (-26, -20):
            axis.axvline(level, color="grey", linestyle=":", linewidth=0.8)
        axis.grid(alpha=0.3)
    im3.legend(fontsize=8)
    figure.suptitle("Model, two tones at 4 and 5 MHz", fontsize=10)
    save(figure, args.out / "linearity.png")


# gain over corners and temperature

def plot_gain_temperature(args):
    table = read_csv(args.gain_temperature, ("corner", "temp_c", "gain_db"))
    cores = {row.get("core", "") for row in table}
    if len(cores) != 1 or not cores <= {"extracted", "schematic"}:
        raise InputError(f"{args.gain_temperature}: core column must be extracted or schematic throughout")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = sorted((row for row in table if row["corner"] == corner), key=lambda row: row["temp_c"])
        if not rows:
            raise InputError(f"{args.gain_temperature}: no {corner} rows")
        axis.plot([row["temp_c"] for row in rows], [row["gain_db"] for row in rows],
                  marker="o", color=COLOURS[corner], label=corner)
    for limit in (-7.5, -4.5):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_ylim(-8, -4)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5),
                title="process, supply,\nresistors", title_fontsize=8)
    axis.set_title(f"Gain at 5 MHz, -26 dBm, {cores.pop()} core", fontsize=10)
    save(figure, args.out / "gain_temperature.png")


# wake-up

def plot_wakeup(args):
    record = load_record(args.top, ("time", "v(rfp)", "v(rfn)", "v(en)", "v(ready)"))
    time = record["time"]
    out = record["v(rfp)"] - record["v(rfn)"]

    # envelope: peak over each LO period
    edges = np.arange(time[0], time[-1], 1 / LO)
    bins = np.searchsorted(time, edges)
    peak = np.maximum.reduceat(np.abs(out), bins[bins < len(time)])
    centre = edges[: len(peak)] + 0.5 / LO

    half = record["v(en)"].max() / 2
    try:
        enable = spectrum.first_crossing(time, record["v(en)"], half, time[0])
        ready = spectrum.first_crossing(time, record["v(ready)"], half, enable)
    except spectrum.SpectrumError as error:
        raise InputError(f"{args.top}: {error}") from None

    figure, (logic, rf) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                       gridspec_kw={"height_ratios": [1, 2]})
    logic.plot(time * 1e6, record["v(en)"], label="EN")
    logic.plot(time * 1e6, record["v(ready)"], label="READY")
    logic.set_ylabel("V")
    logic.annotate(f"READY {(ready - enable) * 1e6:.2f} us after EN", (ready * 1e6, half),
                   xytext=(0.35, 0.5), textcoords="axes fraction", fontsize=8,
                   arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    logic.legend(fontsize=8, loc="center right")
    rf.plot(time * 1e6, out * 1e3, color="0.75", linewidth=0.3)
    rf.plot(centre * 1e6, peak * 1e3, color="tab:blue", linewidth=0.8, label="envelope")
    rf.set_xlabel("time (us)")
    rf.set_ylabel("RFP - RFN (mV)")
    rf.legend(fontsize=8, loc="upper left")
    for axis in (logic, rf):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Wake-up and EN falling, 5 MHz tone at -26 dBm, tt, {core_of(args.top)}", fontsize=10)
    save(figure, args.out / "wakeup.png")


# replica loop

def crossing(frequency, gain_db, phase):
    below = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if not len(below):
        raise InputError("loop gain never falls through 0 dB")
    index = below[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    return 10 ** log_f, phase[index] + share * (phase[index + 1] - phase[index])


def plot_loop(args):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for path, prefix, label, colour in ((args.loop_diff, "td", "differential", "tab:blue"),
                                        (args.loop_cm, "tc", "common mode", "tab:orange")):
        record = load_record(path, ("frequency", f"{prefix}_db", f"{prefix}_ph"))
        frequency = record["frequency"]
        gain_db = record[f"{prefix}_db"]
        angle = record[f"{prefix}_ph"]
        unity, at_unity = crossing(frequency, gain_db, angle)
        text = f"{label}: {unity / 1e6:.0f} MHz, {180 + at_unity:.1f} deg margin"
        magnitude.semilogx(frequency, gain_db, color=colour, label=text)
        phase.semilogx(frequency, angle, color=colour)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=8)
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    figure.suptitle(f"Replica loop and common-mode loop, tt, {core_of(args.loop_diff)}", fontsize=10)
    save(figure, args.out / "loop.png")


# output noise

def plot_noise(args):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = args.noise / corner
        figures = read_figures(folder / "run.log")
        names = [f"noise_sideband_{offset}mhz_nv" for offset in (1, 4, 5)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise InputError(f"{folder / 'run.log'}: no {', '.join(missing)}")
        for state, style in (("lohigh", "-"), ("lolow", ":")):
            record = load_record(folder / f"noise_{state}.dat", ("frequency", "onoise_spectrum"))
            label = f"{corner}, held state" if state == "lohigh" else None
            axis.loglog(record["frequency"], record["onoise_spectrum"] * 1e9, linestyle=style,
                        color=COLOURS[corner], linewidth=0.9, label=label)
        axis.plot([1e6, 4e6, 5e6], [figures[name] for name in names], "o", color=COLOURS[corner],
                  label=f"{corner}, near the sidebands")
    axis.set_xlabel("frequency, or offset from the LO (Hz)")
    axis.set_ylabel("differential output (nV/rtHz)")
    axis.set_xlim(1e4, 1e9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(f"Output noise, estimate from .noise in each switching state, {core_of(args.noise / 'tt' / 'run.log')}",
                   fontsize=10)
    save(figure, args.out / "noise.png")


PLOTS = {
    "twotone": plot_twotone,
    "twotone_model": plot_twotone_model,
    "linearity": plot_linearity,
    "gain_temperature": plot_gain_temperature,
    "wakeup": plot_wakeup,
    "loop": plot_loop,
    "noise": plot_noise,
}


def main(argv=None):
    signoff = pathlib.Path("build/signoff/okavi/spec")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/datasheet"))
    parser.add_argument("--twotone", default=signoff / "twotone/tt/twotone.dat")
    parser.add_argument("--model-twotone", default=signoff / "model/tt/model_twotone.dat")
    parser.add_argument("--settle", type=float, default=50e-9, help="start-up left out of a spectrum, s")
    parser.add_argument("--linearity", default="build/linearity/linearity.csv")
    parser.add_argument("--gain-temperature", default="build/gain_temperature/gain_temperature.csv")
    parser.add_argument("--top", default=signoff / "top/tt/top.dat")
    parser.add_argument("--loop-diff", default=signoff / "loop/tt/loop_diff.dat")
    parser.add_argument("--loop-cm", default=signoff / "loop/tt/loop_cm.dat")
    parser.add_argument("--noise", type=pathlib.Path, default=pathlib.Path("build/noise/spec/noise"))
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="these plots alone")
    args = parser.parse_args(argv)

    failed = []
    for name in args.only or PLOTS:
        try:
            PLOTS[name](args)
        except (InputError, spectrum.SpectrumError) as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet_plots: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
