#!/usr/bin/env python3
"""Markdown table of the power-up runs and the sequencer's power-up states in Icarus."""

import argparse
import pathlib
import re
import sys

CORNERS = ["tt", "ss_cold", "ff_hot"]
CASES = {"0.0": "EN low through the ramp", "1.0": "EN tied high"}
FIGURE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$")
NEEDED = ["first_rise_v", "release_v", "state_code_release", "unresolved_release", "outputs_code_ramp", "legal_ramp",
          "ready_us", "idd_ramp_peak_ma",
          "idd_after_ramp_ma", "idd_end_ma", "rf_ramp_peak_v", "rf_peak_v"]
POR_FIGURES = ["reset_from_v", "release_v", "en_delay_ns", "powerdown_na", "enabled_ua"]
IBIAS_CASES = {"2e-05": "IBIAS 1 us after EN", "0.0": "IBIAS absent"}
IBIAS_FIGURES = ["gain_db", "settle_us", "rf_peak_v"]
STATE_FIGURES = ["states", "legal_states", "normal_sequence", "ready_at_power_up", "early_ready",
                 "out_of_order", "never_complete", "never_complete_with_ready"]


def read_figures(path):
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_figures(log, needed, label, missing):
    """Figures of one run, the deck's run.log with its post.log, or None with the reason in missing."""
    if not log.exists():
        missing.append(f"{label}: no {log}")
        return None
    figures = read_figures(log)
    post = log.with_name("post.log")
    if post.exists():
        figures.update(read_figures(post))
    absent = [name for name in needed if name not in figures]
    if absent:
        missing.append(f"{label}: {', '.join(absent)} not printed")
        return None
    return figures


def outputs_text(code):
    bits = int(code)
    names = ["bias_en", "amp_en", "lo_en", "ready"]
    high = [name for index, name in enumerate(names) if bits >> index & 1]
    return ", ".join(high) if high else "none"


def release_text(figures):
    text = f"{figures['release_v']:.3f}"
    if abs(figures["first_rise_v"] - figures["release_v"]) > 1e-3:
        text += f" (first rise at {figures['first_rise_v']:.3f})"
    return text


def flops_text(figures):
    code = int(figures["state_code_release"])
    unresolved = int(figures["unresolved_release"])
    text = f"{bin(code).count('1')} of 11"
    return text + (f", {unresolved} unresolved" if unresolved else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build/powerup, with por/, signoff/ and states.log in it")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    missing = []

    lines = [args.title, ""] if args.title else []
    lines += ["| corner | enable held low from (V) | released at (V) | EN to the sequencer (ns) | "
              "current with EN low (nA) | with EN high (uA) |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        log = folder / "por" / "spec" / "por" / corner / "run.log"
        figures = run_figures(log, POR_FIGURES, f"detector at {corner}", missing)
        if figures is None:
            continue
        lines.append(f"| {corner} | {figures['reset_from_v']:.3f} | {figures['release_v']:.3f} | "
                     f"{figures['en_delay_ns']:.2f} | "
                     f"{figures['powerdown_na']:.3f} | {figures['enabled_ua']:.2f} |")
    lines.append("")
    lines += ["| corner | case | VDD at release (V) | flops set at release | outputs high 20 ns after the ramp | "
              "legal | READY (us) | READY after EN (us) | supply peak in the ramp (mA) | "
              "20 to 100 ns after the ramp (uA) | at the end (mA) | RF from VDD in the ramp (mV) | whole run (V) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for case, label in CASES.items():
            log = folder / "signoff" / "spec" / "powerup" / f"{corner}_en_high_{case}" / "run.log"
            needed = NEEDED + (["wake_us"] if case == "0.0" else [])
            figures = run_figures(log, needed, f"{corner} {label}", missing)
            if figures is None:
                continue
            wake = f"{figures['wake_us']:.3f}" if case == "0.0" else ""
            lines.append(
                f"| {corner} | {label} | {release_text(figures)} | {flops_text(figures)} | "
                f"{outputs_text(figures['outputs_code_ramp'])} | {'yes' if figures['legal_ramp'] else 'no'} | "
                f"{figures['ready_us']:.3f} | {wake} | {figures['idd_ramp_peak_ma']:.3f} | "
                f"{figures['idd_after_ramp_ma'] * 1e3:.3g} | {figures['idd_end_ma']:.2f} | "
                f"{figures['rf_ramp_peak_v'] * 1e3:.1f} | {figures['rf_peak_v']:.3f} |")

    lines += ["", "| corner | case | tails settled after EN (us) | READY after EN (us) | READY after the tails (ns) | "
              "gain within 0.5 dB after EN (us) | gain (dB) | RF from VDD (V) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for case, label in IBIAS_CASES.items():
            log = folder / "ibias" / "spec" / "top_ibias" / f"{corner}_ibias_{case}_ibias_on_1.112e-06" / "run.log"
            late = case != "0.0"
            needed = IBIAS_FIGURES + (["tails_settled_us", "ready_us", "ready_after_tails_ns"] if late
                                      else ["ready_rose"])
            figures = run_figures(log, needed, f"{corner} {label}", missing)
            if figures is None:
                continue
            if late:
                ready = (f"{figures['tails_settled_us']:.3f} | {figures['ready_us']:.3f} | "
                         f"{figures['ready_after_tails_ns']:.0f} | {figures['settle_us']:.3f} | "
                         f"{figures['gain_db']:.2f}")
            else:
                ready = f"never | never | | | no sideband ({figures['gain_db']:.0f})"
            lines.append(f"| {corner} | {label} | {ready} | {figures['rf_peak_v']:.3f} |")

    states = folder / "states.log"
    if states.exists():
        figures = read_figures(states)
        absent = [name for name in STATE_FIGURES if name not in figures]
        if absent:
            missing.append(f"{states}: {', '.join(absent)} not printed")
        else:
            lines += ["", "| RTL power-up states with EN high | count |", "|---|---|"]
            lines += [f"| {name.replace('_', ' ')} | {figures[name]:.0f} |" for name in STATE_FIGURES]
    else:
        missing.append(f"no {states}")

    print("\n".join(lines))
    if missing:
        for item in missing:
            print(f"powerup_table: {item}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
