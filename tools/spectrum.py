#!/usr/bin/env python3
"""Coherent sideband, IM3, LO-feedthrough and supply-ripple measurement of ngspice transients."""

import argparse
import math
import os
import sys

import numpy as np


class SpectrumError(Exception):
    pass


def load_wrdata(path, min_rows=16):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.exists(path):
        raise SpectrumError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise SpectrumError(f"{path}: no vector names in the first line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SpectrumError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < min_rows or data.shape[1] != len(header):
        raise SpectrumError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns "
                            f"for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise SpectrumError(f"{path}: non-finite values")
    return {name: data[:, column] for column, name in enumerate(header)}


def resample(time, values, start, duration, points):
    """Linear resampling onto points uniform samples of [start, start + duration)."""
    if duration <= 0 or points < 16:
        raise SpectrumError("empty window")
    if start < time[0] or start + duration > time[-1] * (1 + 1e-9):
        raise SpectrumError(f"window {start:g} to {start + duration:g} s lies outside "
                            f"the record ({time[0]:g} to {time[-1]:g} s)")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("time is not monotonic")
    grid = start + np.arange(points) * (duration / points)
    return np.interp(grid, time, values)


def phasor(samples, duration, frequency):
    """Complex peak amplitude of the tone at frequency, which must fall on a bin of the window."""
    cycles = frequency * duration
    if abs(cycles - round(cycles)) > 1e-6:
        raise SpectrumError(f"{frequency:g} Hz is not coherent with a {duration:g} s window")
    index = int(round(cycles))
    if not 0 < index < len(samples) // 2:
        raise SpectrumError(f"{frequency:g} Hz is outside the band of the record")
    spectrum = np.fft.rfft(samples)
    return 2.0 * spectrum[index] / len(samples)


def amplitude(samples, duration, frequency):
    """Peak amplitude of the tone at frequency, which must fall on a bin of the window."""
    return abs(phasor(samples, duration, frequency))


def dbm(peak_volts, load_ohms=100.0):
    """Power of a sine of this differential peak into the load, in dBm."""
    if peak_volts <= 0:
        return -300.0
    return 10.0 * math.log10(peak_volts ** 2 / (2.0 * load_ohms) / 1e-3)


def db(ratio):
    return 20.0 * math.log10(ratio) if ratio > 0 else -300.0


def im3_dbc(tones, products):
    """Worst IM3 product against the weaker wanted tone, in dBc."""
    if len(tones) < 2 or len(products) < 1:
        raise SpectrumError("IM3 needs two tones and at least one product")
    weaker = min(tones)
    if weaker <= 0:
        raise SpectrumError("a wanted tone is missing")
    return db(max(products) / weaker)


def differential(record, positive, negative):
    for name in (positive, negative):
        if name not in record:
            raise SpectrumError(f"vector {name} missing (have {', '.join(sorted(record))})")
    return record[positive] - record[negative]


def window(record, args, positive, negative):
    time = record.get("time")
    if time is None:
        raise SpectrumError("no time vector")
    points = args.points
    return resample(time, differential(record, positive, negative), args.start, args.window, points)


def measure_gain(record, args):
    out = window(record, args, "v(rfp)", "v(rfn)")
    pins = window(record, args, "v(bbp)", "v(bbn)")
    usb = amplitude(out, args.window, args.lo + args.tone)
    lsb = amplitude(out, args.window, args.lo - args.tone)
    tone_in = amplitude(pins, args.window, args.tone)
    return {
        "gain_db": db(usb / tone_in),
        "lsb_gain_db": db(lsb / tone_in),
        "in_dbm": dbm(tone_in),
        "usb_dbm": dbm(usb),
        "lo_out_dbm": dbm(amplitude(out, args.window, args.lo)),
    }


def measure_twotone(record, args):
    out = window(record, args, "v(rfp)", "v(rfn)")
    pins = window(record, args, "v(bbp)", "v(bbn)")
    low, high = sorted(args.tones)
    tones = [amplitude(out, args.window, args.lo + f) for f in (low, high)]
    offsets = {"im3_usb_low": 2 * low - high, "im3_usb_high": 2 * high - low}
    products = {}
    for name, offset in offsets.items():
        products[name] = amplitude(out, args.window, args.lo + offset)
        products[name.replace("usb", "lsb")] = amplitude(out, args.window, args.lo - offset)
    figures = {"im3_dbc": im3_dbc(tones, list(products.values()))}
    figures["tone_low_dbm"] = dbm(tones[0])
    figures["tone_high_dbm"] = dbm(tones[1])
    for name, value in sorted(products.items()):
        figures[name + "_dbm"] = dbm(value)
    figures["in_low_dbm"] = dbm(amplitude(pins, args.window, low))
    figures["in_high_dbm"] = dbm(amplitude(pins, args.window, high))
    return figures


def measure_lo(record, args):
    out = window(record, args, "v(rfp)", "v(rfn)")
    return {"lo_dbm": dbm(amplitude(out, args.window, args.lo))}


def modulation(wanted, lower, upper):
    """AM depth and peak phase deviation (rad) of a tone from its two first sidebands.

    With a(t) = m cos(wt + p) and phi(t) = b cos(wt + q) on the tone, the upper sideband
    against the tone is (m e^jp + j b e^jq) / 2 and the lower is (m e^-jp + j b e^-jq) / 2.
    """
    if abs(wanted) < 1e-6:
        raise SpectrumError("the wanted tone is missing")
    upper = upper / wanted
    lower = np.conj(lower / wanted)
    return abs(upper + lower), abs(upper - lower)


def measure_ripple(record, args):
    out = window(record, args, "v(rfp)", "v(rfn)")
    pins = window(record, args, "v(bbp)", "v(bbn)")
    if "v(vdd)" not in record:
        raise SpectrumError(f"vector v(vdd) missing (have {', '.join(sorted(record))})")
    supply = resample(record["time"], record["v(vdd)"], args.start, args.window, args.points)
    ripple = amplitude(supply, args.window, args.ripple)
    if ripple < 1e-4:
        raise SpectrumError(f"no supply ripple at {args.ripple:g} Hz ({ripple * 1e3:.3g} mV)")

    wanted_hz = args.lo + args.tone
    wanted = phasor(out, args.window, wanted_hz)
    lower = phasor(out, args.window, wanted_hz - args.ripple)
    upper = phasor(out, args.window, wanted_hz + args.ripple)
    depth, deviation = modulation(wanted, lower, upper)
    carrier = [amplitude(out, args.window, args.lo + sign * args.ripple) for sign in (-1, 1)]
    tone_in = amplitude(pins, args.window, args.tone)
    if tone_in < 1e-6:
        raise SpectrumError("no baseband tone at the pins")
    return {
        "gain_db": db(abs(wanted) / tone_in),
        "usb_dbm": dbm(abs(wanted)),
        "supply_ripple_mv": ripple * 1e3,
        "ripple_lower_dbc": db(abs(lower) / abs(wanted)),
        "ripple_upper_dbc": db(abs(upper) / abs(wanted)),
        "ripple_dbc": db(max(abs(lower), abs(upper)) / abs(wanted)),
        "ripple_am_dbc": db(depth / 2),
        "ripple_pm_dbc": db(deviation / 2),
        "am_pct_per_v": 100 * depth / ripple,
        "pm_deg_per_v": math.degrees(deviation) / ripple,
        "carrier_ripple_dbc": db(max(carrier) / abs(wanted)),
    }


def first_crossing(time, values, level, after, rising=True):
    """First time after `after` at which values cross level in the given direction."""
    above = values > level
    edges = np.flatnonzero(above[1:] != above[:-1]) + 1
    for index in edges:
        if time[index] <= after or above[index] != rising:
            continue
        t0, t1 = time[index - 1], time[index]
        v0, v1 = values[index - 1], values[index]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise SpectrumError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")


def measure_wake(record, args):
    """Enable to READY and to the sideband staying within 0.5 dB of its final gain."""
    time = record.get("time")
    for name in ("v(en)", "v(ready)"):
        if name not in record:
            raise SpectrumError(f"vector {name} missing")
    if time is None:
        raise SpectrumError("no time vector")
    half = record["v(en)"].max() / 2
    enable = first_crossing(time, record["v(en)"], half, time[0])
    disable = first_crossing(time, record["v(en)"], half, enable, rising=False)
    try:
        ready = first_crossing(time, record["v(ready)"], half, enable)
    except SpectrumError:
        if not args.ready_may_stay_low:
            raise
        ready = None
    out = record["v(rfp)"] - record["v(rfn)"]
    pins = record["v(bbp)"] - record["v(bbn)"]

    step = 10e-9
    ends = np.arange(enable + args.window, disable - 10e-9, step)
    if len(ends) < 2:
        raise SpectrumError("EN is high for less than two windows")
    gains = []
    for end in ends:
        start = end - args.window
        usb = amplitude(resample(time, out, start, args.window, args.points), args.window, args.lo + args.tone)
        tone = amplitude(resample(time, pins, start, args.window, args.points), args.window, args.tone)
        gains.append(db(usb / tone) if tone > 0 else -300.0)
    gains = np.array(gains)
    final = gains[-1]
    outside = np.flatnonzero(np.abs(gains - final) > 0.5)
    settle = ends[outside[-1] + 1] if len(outside) else ends[0]
    if ready is None:
        return {"gain_db": final, "settle_us": (settle - enable) * 1e6, "ready_rose": 0}
    return {
        "gain_db": final,
        "ready_us": (ready - enable) * 1e6,
        "settle_us": (settle - enable) * 1e6,
        "wake_us": (max(ready, settle) - enable) * 1e6,
        "settle_after_ready_us": (settle - ready) * 1e6,
    }


MEASURES = {"gain": measure_gain, "twotone": measure_twotone, "lo": measure_lo, "wake": measure_wake,
            "ripple": measure_ripple}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measure", choices=sorted(MEASURES))
    parser.add_argument("file", help="wrdata file; relative names are taken in $SIGNOFF_DIR")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--window", type=float, required=True, help="window length, s")
    parser.add_argument("--lo", type=float, default=200e6)
    parser.add_argument("--tone", type=float, default=5e6)
    parser.add_argument("--tones", type=float, nargs=2, default=(4e6, 5e6))
    parser.add_argument("--ripple", type=float, default=1e6, help="supply ripple frequency, Hz")
    parser.add_argument("--points", type=int, default=1 << 14)
    parser.add_argument("--prefix", default="")
    parser.add_argument("--ready-may-stay-low", action="store_true",
                        help="wake: print ready_rose = 0 where READY never rises, in place of failing")
    args = parser.parse_args(argv)
    path = args.file
    if not os.path.isabs(path):
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)
    try:
        figures = MEASURES[args.measure](load_wrdata(path), args)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
