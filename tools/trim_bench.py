#!/usr/bin/env python3
"""Okavi trim searches at the run's corner and sample: the gain code, then the carrier code at it."""

import argparse
import math
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
import spectrum  # noqa: E402
import trim  # noqa: E402
from model_bench import BenchError, CONTROL_START, ngspice  # noqa: E402

LO = 200e6

# a DAC unit of about 1 uA at Y is 8 uA of main current, (4/pi) 50 ohm times that at the pins
UNIT_PEAK = 4 / math.pi * 50.0 * 8e-6

# Gain runs measure as the gain bench over a window from 50 ns, which read the same gain
# within 0.001 dB at a 50 ps step limit in about 60% of the time.
GAIN_ANALYSIS = "tran 10p 250n 0 50p"
GAIN_START = 50e-9
CARRIER_ANALYSIS = "tran 10p 40n 0 100p"
CARRIER_START = 20e-9
CARRIER_WINDOW = 20e-9

# differential step at Y for the conductance reading, and Y's drop below VDD
STEP = 0.002
Y_DROP = 0.16


class Search:
    def __init__(self, work, environment, root):
        self.work = work
        self.environment = environment
        self.root = root
        self.runs = 0
        self.gain_runs = 0
        # the header's parameters are restated after the bench's own defaults, so that `at` holds
        with open(environment["header"]) as handle:
            self.header_params = "".join(line for line in handle if line.lower().startswith(".param"))

    def deck(self, title, body):
        return model_bench.kit_deck(title, self.environment, body + "\n" + self.header_params)

    def run(self, name, title, body):
        self.runs += 1
        ngspice(self.work, name, self.deck(title, body))

    def fixture(self, gain_code, carrier_code, side, control):
        # One netlist for every run of a search, so each sees the same mismatch draw.
        return (f".include {self.root}/cells/okavi_analog.sp\n"
                f".include {self.root}/benches/okavi_bench.sp\n"
                f".param side={side:.9g}\n.param gt={gain_code}\n.param ct={carrier_code}\n"
                "vdd VDD 0 {vdd}\n"
                "vbbp bbsp 0 dc {vdd/2} sin({vdd/2} {side} 5meg)\n"
                "vbbn bbsn 0 dc {vdd/2} sin({vdd/2} {-side} 5meg)\n"
                "xfix bbsp bbsn BBP BBN RFP RFN VDD 0 okavi_fixture\n" + CONTROL_START + control + ".endc")

    def conductances(self):
        """Per-side differential conductance at Y of okavi_fb at every gain code, X held.

        The levels are nominal ones: the resistors and the segment switches barely notice
        tens of millivolts there.
        """
        vdd = self.environment["vdd"]
        x = bb = vdd / 2
        y = vdd - Y_DROP
        body = (f".include {self.root}/benches/okavi_bench.sp\n"
                "vdd VDD 0 {vdd}\nvampon AMPON 0 {vdd}\n"
                f"vbbp BBP 0 {bb:.6f}\nvbbn BBN 0 {bb:.6f}\nvxp XP 0 {x:.6f}\nvxn XN 0 {x:.6f}\n"
                f"vyp YP 0 {y:.6f}\nvyn YN 0 {y:.6f}\n"
                + "".join(f"vgt{bit} GT{bit} 0 0\n" for bit in range(5)) +
                "xfb VDD 0 BBP BBN XP XN YP YN AMPON GT0 GT1 GT2 GT3 GT4 okavi_fb\n" + CONTROL_START)
        for code in trim.GAIN_CODES:
            bits = code & 31
            body += "".join(f"alter vgt{bit} dc = {vdd if bits >> bit & 1 else 0}\n" for bit in range(5))
            body += (f"alter vyp dc = {y + STEP:.6f}\nalter vyn dc = {y - STEP:.6f}\nop\n"
                     "let first = i(vyp)\nset ipos = $&first\nlet first = i(vyn)\nset ineg = $&first\n"
                     f"alter vyp dc = {y - STEP:.6f}\nalter vyn dc = {y + STEP:.6f}\nop\n"
                     f"let g = (($ineg - i(vyn)) - ($ipos - i(vyp))) / {4 * STEP}\n"
                     f"echo \"fitdata g{code + 16} $&g\"\n")
        self.run("conductance", "Okavi trim: conductance at Y of the feedback network at every gain code", body + ".endc")
        values = model_bench.logged(self.work, "conductance", [f"g{code + 16}" for code in trim.GAIN_CODES])
        return {code: values[f"g{code + 16}"] for code in trim.GAIN_CODES}

    def gain(self, gain_code):
        name = f"gain_gt{gain_code}"
        control = ("save v(rfp) v(rfn) v(bbp) v(bbn)\n" + GAIN_ANALYSIS + "\n"
                   f"wrdata {name}.dat v(rfp) v(rfn) v(bbp) v(bbn)\n")
        self.run(name, f"Okavi trim: gain at GT {gain_code}, 5 MHz at -26 dBm",
                 self.fixture(gain_code, 0, model_bench.SIDE_M26, control))
        self.gain_runs += 1
        return gain_of(os.path.join(self.work, name + ".dat"))

    def carrier(self, gain_code, carrier_code):
        name = f"carrier_gt{gain_code}_ct{carrier_code}"
        control = "save v(rfp) v(rfn)\n" + CARRIER_ANALYSIS + f"\nwrdata {name}.dat v(rfp) v(rfn)\n"
        self.run(name, f"Okavi trim: carrier at GT {gain_code} and CT {carrier_code}, no input",
                 self.fixture(gain_code, carrier_code, 0, control))
        return carrier_phasor(os.path.join(self.work, name + ".dat"))

    def loop_margin(self, gain_code):
        """Differential and common-mode phase margins of the replica loop at a gain code."""
        with open(os.path.join(self.root, "benches", "loop.sp")) as handle:
            text = handle.read().replace("$ROOT", self.root)
        text = re.sub(r"^\.end\s*$", "", text, flags=re.MULTILINE)
        text = text.replace(".control\n", f".param gt={gain_code}\n.control\n", 1)
        self.run("loop", f"Okavi trim: replica loop at GT {gain_code}", text)
        return model_bench.logged(self.work, "loop", ["pm_deg", "cmfb_pm_deg"], form="{key} = ")

    def gain_search(self):
        """First code from the conductance, then corrected from measured gains, three gain runs at most."""
        table = self.conductances()
        first = trim.nearest_code(table, trim.ideal_conductance())
        gains = {first: self.gain(first)}
        code = first
        while len(gains) < 3:
            code = trim.corrected_code(table, code, gains[code])
            if code in gains:
                break
            gains[code] = self.gain(code)
        final = min(gains, key=lambda key: abs(gains[key] - trim.TARGET_DB))
        return {"table": table, "first": first, "gains": gains, "code": final}


def gain_of(path):
    args = argparse.Namespace(start=GAIN_START, window=200e-9, lo=LO, tone=5e6, points=1 << 14)
    return spectrum.measure_gain(spectrum.load_wrdata(path), args)["gain_db"]


def carrier_phasor(path):
    record = spectrum.load_wrdata(path)
    args = argparse.Namespace(start=CARRIER_START, window=CARRIER_WINDOW, points=1 << 14)
    out = spectrum.window(record, args, "v(rfp)", "v(rfn)")
    return spectrum.phasor(out, CARRIER_WINDOW, LO)


def gain_figures(search, result):
    table = result["table"]
    steps = [table[code + 1] / table[code] - 1 for code in list(trim.GAIN_CODES)[:-1]]
    return {
        "gt_first": result["first"],
        "gt_code": result["code"],
        "gain_first_db": result["gains"][result["first"]],
        "gain_db": result["gains"][result["code"]],
        "gain_runs": search.gain_runs,
        "conductance_code0_ms": table[0] * 1e3,
        "conductance_low_ms": table[-16] * 1e3,
        "conductance_high_ms": table[15] * 1e3,
        "step_min_pct": min(steps) * 100,
        "step_max_pct": max(steps) * 100,
    }


def carrier_figures(search, gain_code):
    untrimmed = search.carrier(gain_code, 0)
    second = trim.second_code(untrimmed, UNIT_PEAK)
    moved = search.carrier(gain_code, second)
    null = trim.carrier_null(0, untrimmed, second, moved)
    code, outside = trim.round_code(null)
    readings = {0: untrimmed, second: moved}
    trimmed = readings[code] if code in readings else search.carrier(gain_code, code)
    unit = abs(moved - untrimmed) / second
    return {
        "carrier_untrimmed_dbm": trim.dbm(abs(untrimmed)),
        "ct_second": second,
        "ct_null": null,
        "ct_code": code,
        "ct_outside": int(outside),
        "carrier_dbm": trim.dbm(abs(trimmed)),
        "carrier_floor_dbm": trim.dbm(trim.quadrature(0, untrimmed, second, moved)),
        "unit_uv": unit * 1e6,
        "carrier_phase_deg": trim.phase_deg(untrimmed),
        "dac_phase_deg": trim.phase_deg(moved - untrimmed),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("search", choices=("gain", "carrier"))
    args = parser.parse_args(argv)

    started = time.process_time()
    work = os.environ.get("SIGNOFF_DIR")
    environment = {"header": os.environ.get("SIGNOFF_HEADER"), "netlist": os.environ.get("SIGNOFF_NETLIST")}
    if not work or not environment["header"] or not environment["netlist"] or "SIGNOFF_VDD" not in os.environ:
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    for path in environment.values():
        if not os.path.exists(path):
            raise BenchError(f"{path} does not exist")
    environment["vdd"] = float(os.environ["SIGNOFF_VDD"])
    search = Search(os.path.abspath(work), environment, os.getcwd())

    result = search.gain_search()
    figures = gain_figures(search, result)
    if args.search == "gain":
        margins = search.loop_margin(result["code"])
        figures["loop_pm_deg"] = margins["pm_deg"]
        figures["cmfb_pm_deg"] = margins["cmfb_pm_deg"]
    else:
        figures.update(carrier_figures(search, result["code"]))
    figures["runs"] = search.runs
    figures["cpu_s"] = time.process_time() - started + model_bench.children_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    model_bench.run_command(main, (BenchError, trim.TrimError, spectrum.SpectrumError))
