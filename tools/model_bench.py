#!/usr/bin/env python3
"""Okavi model bench: block runs at the run's corner, the model's fit, and model against transistors."""

import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402
import spectrum  # noqa: E402

# -26 dBm per tone is 22.4 mV peak differential at the pins; the filter's 500 ohm loses 5% into R2
SIDE_M26 = 0.0112 * 1.05
LO = 200e6

# order of the model's parameters on its .model card
PARAMETERS = ["r1", "r2", "n", "gm", "itail", "itail_main", "isat", "isat_main", "cubic", "ioffset", "a0", "fpole",
              "tlag", "vedge", "voverlap", "vlow", "vhigh", "vq"]


class BenchError(Exception):
    pass


def side_amplitude(pin_dbm):
    """Source amplitude per side that puts pin_dbm per tone at the pins."""
    return SIDE_M26 * 10 ** ((pin_dbm + 26.0) / 20.0)


def ngspice(work, name, text, background=False):
    deck = os.path.join(work, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    command = ["ngspice", "-b", deck, "-o", os.path.join(work, name + ".log")]
    process = subprocess.Popen(command, cwd=work, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    if background:
        return process
    finish(work, name, process)
    return None


def finish(work, name, process):
    _, error = process.communicate()
    log_path = os.path.join(work, name + ".log")
    log = open(log_path).read() if os.path.exists(log_path) else ""
    problems = [line for line in (log + "\n" + error).splitlines()
                if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
                or "aborted" in line or "timestep too small" in line.lower()
                or "could not" in line.lower()]
    if process.returncode != 0 or problems:
        detail = problems[0].strip() if problems else f"exit {process.returncode}"
        raise BenchError(f"ngspice run {name} failed: {detail} (see {log_path})")
    return log


def logged(work, name, keys, form="fitdata {key} "):
    """Values echoed as 'fitdata KEY VALUE' (or another form) by a deck's control block."""
    text = open(os.path.join(work, name + ".log")).read()
    values = {}
    for key in keys:
        found = re.findall(rf"^{form.format(key=key)}(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name}: {key} was not measured")
        try:
            values[key] = float(found[0])
        except ValueError:
            raise BenchError(f"{name}: {key} is not a number ({found[0]})") from None
    return values


def kit_deck(title, environment, body):
    return (f"* {title}\n"
            f".include {environment['header']}\n"
            f".include {environment['netlist']}\n"
            ".option num_threads=1\n"
            f"{body}\n.end\n")


# Bias block with the bench's IBIAS, and the core with its next stages: okavi_fb as the replica
# load and the RF load. Zero-volt sources read the replica and main drain currents.
BIAS = """\
.include {root}/benches/okavi_bench.sp
vdd VDD 0 {{vdd}}
xib IBIAS 0 okavi_ibias
ren_bias VDD BIAS_EN 1k
ren_amp VDD AMP_EN 1k
xbias VDD 0 IBIAS BIAS_EN AMP_EN AMPON NTAIL VSREF VBN VBP TAILS_ON okavi_bias
cw_ntail NTAIL 0 20f
cw_tails_on TAILS_ON 0 20f
cw_vsref VSREF 0 10f
"""

CORE = """\
vbbp BBP 0 {{vdd/2}}
vbbn BBN 0 {{vdd/2}}
xfb VDD 0 BBP BBN XP XN YPL YNL AMPON GT0 GT1 GT2 GT3 GT4 okavi_fb
xtrim VDD 0 NTAIL AMPON YP YN CT0 CT1 CT2 CT3 CT4 CT5 CT6 okavi_trim
xcodes CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 0 okavi_trimdrive
vyp YPL YP 0
vyn YNL YN 0
xload RFPL RFNL VDD 0 okavi_rfload
vrp RFPL RFP 0
vrn RFNL RFN 0
xcore VDD 0 GP GN S NTAIL LOP LON RFP RFN YP YN okavi_core
cw_gp GP 0 10f
cw_gn GN 0 10f
cw_s S 0 10f
cw_yp YP 0 10f
cw_yn YN 0 10f
cw_rfp RFP 0 40f
cw_rfn RFN 0 40f
"""

# Gate drive for the core alone: GP and GN sit symmetrically about GCM, because the gates draw no DC current
GATES = """\
vgcm GCM 0 {vcm}
rgp GP GCM 1k
rgn GN GCM 1k
vgd GP GN {drive}
"""

CONTROL_START = ".control\nset wr_vecnames\nset wr_singlescale\n"


def block_runs(work, environment, root):
    vdd = environment["vdd"]

    # core at rest: the gate common mode that puts S on VSREF, as amplifier A's CMFB does
    body = (BIAS + CORE).format(root=root) + GATES.format(vcm=0.9, drive=0) + \
        "vlop LOP 0 {vdd}\nvlon LON 0 0\n" + CONTROL_START + \
        f"dc vgcm 0.4 {vdd:.3f} 0.005\n" + \
        "let s_err = v(s) - v(vsref)\n" + \
        "wrdata core_cm.dat s_err v(xp) v(xn) v(yp) v(yn)\n.endc"
    ngspice(work, "core_cm", kit_deck("Okavi model fit: core gate common mode", environment, body))
    table = model_fit.read_table(os.path.join(work, "core_cm.dat"),
                                 ["v-sweep", "s_err", "v(xp)", "v(xn)", "v(yp)", "v(yn)"], 16)
    vcm = model_fit.crossing(table["v-sweep"], table["s_err"])
    x0 = float(np.interp(vcm, table["v-sweep"], 0.5 * (table["v(xp)"] + table["v(xn)"])))
    y0 = float(np.interp(vcm, table["v-sweep"], 0.5 * (table["v(yp)"] + table["v(yn)"])))
    operating = {"gate_cm": vcm, "x_cm": x0, "y_cm": y0}

    # feedback network alone, at the core's operating point
    body = (".include {root}/benches/okavi_bench.sp\n"
            "vdd VDD 0 {{vdd}}\nvampon AMPON 0 {{vdd}}\n"
            "vbbp BBP 0 {{vdd/2}}\nvbbn BBN 0 {{vdd/2}}\n"
            f"vxp XP 0 {x0:.6f}\nvxn XN 0 {x0:.6f}\nvyp YP 0 {y0:.6f}\nvyn YN 0 {y0:.6f}\n"
            "xfb VDD 0 BBP BBN XP XN YP YN AMPON GT0 GT1 GT2 GT3 GT4 okavi_fb\n"
            "xcodes CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 0 okavi_trimdrive\n").format(root=root) + CONTROL_START
    for side, other in (("p", "n"), ("n", "p")):
        body += (f"dc vy{side} {y0 - 0.02:.6f} {y0 + 0.02:.6f} 0.002\n"
                 f"let amps = -i(vy{side})\nlet other = -i(vy{other})\nwrdata fb_y{side}.dat amps other\n"
                 f"dc vbb{side} {vdd / 2 - 0.02:.6f} {vdd / 2 + 0.02:.6f} 0.002\n"
                 f"let amps = -i(vbb{side})\nwrdata fb_bb{side}.dat amps\n")
    body += ".endc"
    ngspice(work, "fb", kit_deck("Okavi model fit: feedback network", environment, body))
    sides = []
    for side in ("p", "n"):
        y = model_fit.read_table(os.path.join(work, f"fb_y{side}.dat"), ["v-sweep", "amps", "other"], 16)
        pin = model_fit.read_table(os.path.join(work, f"fb_bb{side}.dat"), ["v-sweep", "amps"], 16)
        sides.append(model_fit.fit_resistors(y["v-sweep"], y["amps"], y["other"], pin["v-sweep"], pin["amps"]))
    resistors = {key: 0.5 * (sides[0][key] + sides[1][key]) for key in ("r1", "r2")}

    # converter sweep, LOP high so that DP reaches RFP; then the quad, with most of the current in DP
    body = (BIAS + CORE).format(root=root) + GATES.format(vcm=f"{vcm:.6f}", drive=0) + \
        "vlop LOP 0 {vdd}\nvlon LON 0 0\n" + CONTROL_START + \
        "dc vgd -0.8 0.8 0.01\n" + \
        "let replica = i(vyp) - i(vyn)\nlet replica_sum = i(vyp) + i(vyn)\n" + \
        "let main = i(vrp) - i(vrn)\nlet main_sum = i(vrp) + i(vrn)\n" + \
        "wrdata core_dc.dat replica replica_sum main main_sum\n" + \
        "alter vgd dc = 0.3\n" + \
        f"dc vlon 0 {vdd:.4f} 0.01\n" + \
        "let steer = i(vrp) - i(vrn)\nwrdata quad_lon.dat steer\n" + \
        f"alter vlon dc = {vdd:.4f}\n" + \
        f"dc vlop 0 {vdd:.4f} 0.01\n" + \
        "let steer = i(vrp) - i(vrn)\nwrdata quad_lop.dat steer\n.endc"
    ngspice(work, "core_dc", kit_deck("Okavi model fit: converter and quad", environment, body))
    sweep = model_fit.read_table(os.path.join(work, "core_dc.dat"),
                                 ["v-sweep", "replica", "replica_sum", "main", "main_sum"], 16)
    converter = model_fit.fit_converter(sweep["v-sweep"], sweep["replica"], sweep["main"],
                                        sweep["replica_sum"], sweep["main_sum"])
    lon = model_fit.read_table(os.path.join(work, "quad_lon.dat"), ["v-sweep", "steer"], 16)
    lop = model_fit.read_table(os.path.join(work, "quad_lop.dat"), ["v-sweep", "steer"], 16)
    full = float(lon["steer"][0])
    if full <= 0:
        raise BenchError("the quad does not pass DP to RFP with LOP high")
    difference = np.concatenate((vdd - lon["v-sweep"], lop["v-sweep"] - vdd))
    steering = np.concatenate((lon["steer"], lop["steer"])) / full
    quad = model_fit.fit_quad(difference, steering)

    # LO driver into the core's quad gates, from the bench's 50 ohm LO source
    body = (BIAS + CORE).format(root=root) + GATES.format(vcm=f"{vcm:.6f}", drive=0) + \
        "xlo LO 0 okavi_lo\nren_lo VDD LO_EN 1k\nxlodrv VDD 0 LO LO_EN LOP LON okavi_lodrv\n" + \
        "cw_lop LOP 0 10f\ncw_lon LON 0 10f\n" + CONTROL_START + \
        "save v(lo) v(lop) v(lon)\ntran 2p 16n 0 5p\nwrdata lodrv.dat v(lo) v(lop) v(lon)\n.endc"
    ngspice(work, "lodrv", kit_deck("Okavi model fit: LO driver", environment, body))
    record = model_fit.read_table(os.path.join(work, "lodrv.dat"), ["time", "v(lo)", "v(lop)", "v(lon)"], 100)
    lo_path = model_fit.fit_lo(record["time"], record["v(lo)"], record["v(lop)"], record["v(lon)"], vdd, 6e-9)

    # amplifier A driving the core's gates, inputs held at the summing nodes' level
    body = (BIAS + CORE).format(root=root) + \
        f"vxp XPS 0 dc {x0:.6f} ac 0.5\nvxn XNS 0 dc {x0:.6f} ac -0.5\n" + \
        "xamp VDD 0 XPS XNS GP GN S VSREF VBN VBP AMPON okavi_amp\n" + \
        "cw_xp XPS 0 10f\ncw_xn XNS 0 10f\ncw_ampon AMPON 0 10f\ncw_vbn VBN 0 20f\ncw_vbp VBP 0 20f\n" + \
        "vlop LOP 0 {vdd}\nvlon LON 0 0\n" + CONTROL_START + \
        "op\nlet offset = v(gp) - v(gn)\necho \"fitdata offset $&offset\"\n" + \
        "ac dec 20 10k 100meg\nlet amag = mag(v(gp) - v(gn))\nwrdata amp.dat amag\n.endc"
    ngspice(work, "amp", kit_deck("Okavi model fit: amplifier A into the core", environment, body))
    offset = logged(work, "amp", ["offset"])["offset"]
    if abs(offset) > 0.05:
        raise BenchError(f"amplifier A's outputs sit {offset * 1e3:.1f} mV apart at rest, so its gain is not at rest")
    response = model_fit.read_table(os.path.join(work, "amp.dat"), ["frequency", "amag"], 16)
    amplifier = model_fit.fit_one_pole(response["frequency"], response["amag"], 6e6)

    params = {}
    params.update(resistors)
    params.update({key: converter[key] for key in ("n", "gm", "itail", "itail_main", "isat", "isat_main", "cubic", "ioffset")})
    params.update(amplifier)
    params.update({key: lo_path[key] for key in ("tlag", "vedge", "voverlap", "vlow", "vhigh")})
    params.update(quad)
    details = {"operating": operating, "converter": converter, "lo": lo_path, "amp_offset_v": offset}
    return params, details


def transistor_gain_deck(environment, root):
    body = (f".include {root}/cells/okavi_analog.sp\n.include {root}/benches/okavi_bench.sp\n"
            f".param side={SIDE_M26}\n"
            "vdd VDD 0 {vdd}\n"
            "vbbp bbsp 0 dc {vdd/2} sin({vdd/2} {side} 5meg)\n"
            "vbbn bbsn 0 dc {vdd/2} sin({vdd/2} {-side} 5meg)\n"
            "xfix bbsp bbsn BBP BBN RFP RFN VDD 0 okavi_fixture\n" + CONTROL_START +
            "save v(rfp) v(rfn) v(bbp) v(bbn)\ntran 10p 350n 0 30p\n"
            "wrdata gain_transistor.dat v(rfp) v(rfn) v(bbp) v(bbn)\n.endc")
    return kit_deck("Okavi gain on transistors: 5 MHz at -26 dBm, okavi_analog in the bench fixture",
                    environment, body)


def model_deck(title, osdi, params, vdd, root, sources, analysis, record):
    card = " ".join(f"{name}={params[name]:.9g}" for name in PARAMETERS)
    return (f"* {title}\n"
            ".option num_threads=1 vntol=1n reltol=1e-5\n"
            f".param vdd={vdd}\n"
            f".include {root}/benches/okavi_bench.sp\n"
            f".model okavi_model okavi {card}\n"
            "vdd VDD 0 {vdd}\n"
            f"{sources}"
            "rfiltp bbsp BBP 500\nrfiltn bbsn BBN 500\n"
            "xlo LO 0 okavi_lo\n"
            "nmix VDD 0 BBP BBN LO RFP RFN okavi_model\n"
            "xload RFP RFN VDD 0 okavi_rfload\n"
            f".control\npre_osdi {osdi}\nset wr_vecnames\nset wr_singlescale\n"
            f"save v(rfp) v(rfn) v(bbp) v(bbn)\n{analysis}\nwrdata {record} v(rfp) v(rfn) v(bbp) v(bbn)\n"
            ".endc\n.end\n")


def one_tone(side, tone=5e6):
    return (f"vbbp bbsp 0 dc {{vdd/2}} sin({{vdd/2}} {side:.9g} {tone:g})\n"
            f"vbbn bbsn 0 dc {{vdd/2}} sin({{vdd/2}} {-side:.9g} {tone:g})\n")


def two_tones(side):
    return (f"vbbp4 bbsp bbp4 dc 0 sin(0 {side:.9g} 4meg)\n"
            f"vbbp5 bbp4 0 dc {{vdd/2}} sin({{vdd/2}} {side:.9g} 5meg)\n"
            f"vbbn4 bbsn bbn4 dc 0 sin(0 {-side:.9g} 4meg)\n"
            f"vbbn5 bbn4 0 dc {{vdd/2}} sin({{vdd/2}} {-side:.9g} 5meg)\n")


# Two-tone record: start-up skipped, 20 us kept. At a 20 ps limit ngspice keeps every step at
# 20 ps; longer limits and the default reltol leave products near -85 dBm that do not scale with the tones.
TWOTONE_START = 1e-6
TWOTONE_WINDOW = 20e-6
TWOTONE_ANALYSIS = "tran 20p 21u 1u 20p"


def compile_model(root, work):
    osdi = os.path.abspath(os.path.join(work, "okavi.osdi"))
    result = subprocess.run(["openvaf", os.path.join(root, "model", "okavi.va"), "-o", osdi],
                            cwd=work, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(osdi):
        raise BenchError(f"openvaf failed: {(result.stderr or result.stdout).strip()}")
    return osdi


def gain_of(path):
    args = spectrum.argparse.Namespace(start=150e-9, window=200e-9, lo=LO, tone=5e6, points=1 << 14)
    return spectrum.measure_gain(spectrum.load_wrdata(path), args)


def twotone_of(path, start=TWOTONE_START, window=TWOTONE_WINDOW):
    args = spectrum.argparse.Namespace(start=start, window=window, lo=LO, tones=(4e6, 5e6), points=1 << 19)
    return spectrum.measure_twotone(spectrum.load_wrdata(path), args)


def model_twotone(work, osdi, params, vdd, root, pin_dbm, name):
    deck = model_deck(f"Okavi model two-tone: 4 and 5 MHz at {pin_dbm:g} dBm each", osdi, params, vdd, root,
                      two_tones(side_amplitude(pin_dbm)), TWOTONE_ANALYSIS, name + ".dat")
    ngspice(work, name, deck)
    return twotone_of(os.path.join(work, name + ".dat"))


def main():
    started = time.process_time()
    work = os.environ.get("SIGNOFF_DIR")
    work = os.path.abspath(work) if work else None
    environment = {"header": os.environ.get("SIGNOFF_HEADER"), "netlist": os.environ.get("SIGNOFF_NETLIST")}
    if not work or not environment["header"] or not environment["netlist"]:
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in environment.values():
        if not os.path.exists(path):
            raise BenchError(f"{path} does not exist")
    environment["vdd"] = float(os.environ["SIGNOFF_VDD"])
    root = os.getcwd()
    vdd = environment["vdd"]

    # the transistor gain run is the longest, so it runs beside the block runs
    gain_run = ngspice(work, "gain_transistor", transistor_gain_deck(environment, root), background=True)
    try:
        params, details = block_runs(work, environment, root)
    except BaseException:
        gain_run.kill()
        raise
    finish(work, "gain_transistor", gain_run)
    transistor = gain_of(os.path.join(work, "gain_transistor.dat"))

    osdi = compile_model(root, work)
    deck = model_deck("Okavi model gain: 5 MHz at -26 dBm", osdi, params, vdd, root,
                      one_tone(SIDE_M26), "tran 10p 350n 0 30p", "gain_model.dat")
    ngspice(work, "gain_model", deck)
    model = gain_of(os.path.join(work, "gain_model.dat"))
    error = model_fit.gain_error(model["gain_db"], transistor["gain_db"])

    m26 = model_twotone(work, osdi, params, vdd, root, -26, "model_twotone")
    m20 = model_twotone(work, osdi, params, vdd, root, -20, "model_twotone_m20")

    with open(os.path.join(work, "model_params.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER"), "vdd": vdd, "params": params,
                   "details": details}, handle, indent=2)

    figures = {
        "gain_db": model["gain_db"],
        "gain_transistor_db": transistor["gain_db"],
        "gain_error_db": error,
        "im3_dbc": m20["im3_dbc"],
        "im3_m26_dbc": m26["im3_dbc"],
        "tone_m20_dbm": m20["tone_high_dbm"],
        "r1_ohm": params["r1"],
        "r2_kohm": params["r2"] / 1e3,
        "main_ratio": params["n"],
        "unit_gm_ms": params["gm"] * 1e3,
        "replica_tail_ua": params["itail"] * 1e6,
        "main_tail_ma": params["itail_main"] * 1e3,
        "replica_full_ua": params["isat"] * 1e6,
        "cubic_term": params["cubic"],
        "tanh_residual_pct": details["converter"]["tanh_residual"] * 100,
        "amp_dc_gain_db": 20 * math.log10(params["a0"]),
        "amp_pole_khz": params["fpole"] / 1e3,
        "lo_lag_ps": params["tlag"] * 1e12,
        "lo_overlap_ps": details["lo"]["lo_overlap_time"] * 1e12,
        "quad_vq_mv": params["vq"] * 1e3,
        "cpu_s": time.process_time() - started + children_cpu(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def run_command(entry, failures):
    """A command bench's entry point: a failure prints one Error line and exits 1."""
    try:
        entry()
    except failures as failure:
        print(f"Error: {failure}")
        sys.exit(1)


if __name__ == "__main__":
    run_command(main, (BenchError, model_fit.FitError, spectrum.SpectrumError))
