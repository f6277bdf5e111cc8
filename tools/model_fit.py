"""Fits of the Verilog-A model's parameters to block runs of the transistor netlists."""

import math

import numpy as np

import spectrum


class FitError(Exception):
    pass


def read_table(path, names, min_rows=1):
    """Named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        columns = spectrum.load_wrdata(str(path), min_rows)
    except (spectrum.SpectrumError, OSError) as error:
        raise FitError(str(error)) from None
    for name in names:
        if name not in columns:
            raise FitError(f"{path}: no column {name} (have {', '.join(columns)})")
    return {name: columns[name] for name in names}


def _checked(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    length = len(arrays[0])
    for array in arrays:
        if array.ndim != 1 or len(array) != length:
            raise FitError("sweep columns differ in length")
        if not np.all(np.isfinite(array)):
            raise FitError("non-finite value in a sweep")
    return arrays


def slope(x, y):
    """Least-squares slope of y against x."""
    x, y = _checked(x, y)
    if len(x) < 2 or np.ptp(x) == 0:
        raise FitError("a slope needs two distinct points")
    return float(np.polyfit(x, y, 1)[0])


def crossing(x, y, level=0.0):
    """x at the first crossing of y through level, linearly interpolated."""
    x, y = _checked(x, y)
    above = y >= level
    edges = np.flatnonzero(above[1:] != above[:-1])
    if len(edges) == 0:
        raise FitError(f"the sweep never crosses {level:g}")
    k = edges[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def fit_resistors(y_volts, y_amps, other_amps, pin_volts, pin_amps):
    """R1 and R2 of one side of the feedback network, as the differential signal sees them.

    The currents flow from the sources into the network. Sweeping one Y with X held draws
    through R1 and R2 in parallel, and through the header that both R1 share. The header's
    part comes back out of the other Y (other_amps), so the differential conductance is the
    sweep's own slope less the other side's. The pin sweep draws through R2 alone.
    """
    g_y = slope(y_volts, y_amps) - slope(y_volts, other_amps)
    g_pin = slope(pin_volts, pin_amps)
    if g_pin <= 0 or g_y <= g_pin:
        raise FitError(f"conductances out of order: Y {g_y:g} S, pin {g_pin:g} S")
    return {"r1": 1.0 / (g_y - g_pin), "r2": 1.0 / g_pin}


def fit_converter(drive, replica, main, replica_sum, main_sum, span=0.2):
    """Unit transconductance, shape, main/replica ratio, tails and main offset from a gate sweep.

    drive is GP - GN; replica and main are the differential drain currents, the sums their
    common currents. Each converter is fitted as isat tanh(u + cubic u^3) with u = gm drive / isat,
    where isat is the differential current at the ends of the sweep. gm and the cubic term come
    from a fifth-order polynomial over |drive| <= span, so the higher terms do not bias them.
    """
    drive, replica, main, replica_sum, main_sum = _checked(drive, replica, main, replica_sum, main_sum)
    near = np.abs(drive) <= span
    if near.sum() < 7:
        raise FitError(f"fewer than seven sweep points within {span:g} V of zero drive")
    if drive.min() > -2 * span or drive.max() < 2 * span:
        raise FitError("the sweep does not reach far enough on both sides of zero drive")
    replica_terms = np.polyfit(drive[near], replica[near], 5)[::-1]
    main_terms = np.polyfit(drive[near], main[near], 5)[::-1]
    gm, gm_main = float(replica_terms[1]), float(main_terms[1])
    if gm <= 0 or gm_main <= 0:
        raise FitError(f"transconductance not positive: replica {gm:g} S, main {gm_main:g} S")
    isat = 0.5 * float(replica[-1] - replica[0])
    isat_main = 0.5 * float(main[-1] - main[0])
    if isat <= 0 or isat_main <= 0:
        raise FitError("the sweep's ends do not steer the current the right way")
    itail = float(np.interp(0.0, drive, replica_sum))
    itail_main = float(np.interp(0.0, drive, main_sum))
    if itail <= 0 or itail_main <= 0:
        raise FitError("tail current not positive")

    # tanh(u + c u^3) has the cubic term c - 1/3; a negative c would fold the curve back
    cubic = max(0.0, float(replica_terms[3]) * isat ** 2 / gm ** 3 + 1.0 / 3.0)

    # main current left over where the replica's differential current is zero
    balance = crossing(drive, replica)
    offset = float(np.interp(balance, drive, main))

    u = gm * drive / isat
    residual = float(np.max(np.abs(isat * np.tanh(u + cubic * u ** 3) - replica)) / isat)
    return {"gm": gm, "n": gm_main / gm, "itail": itail, "itail_main": itail_main, "isat": isat,
            "isat_main": isat_main, "cubic": cubic, "ioffset": offset, "tanh_residual": residual}


def fit_quad(difference, steering):
    """Quad slope vq of steer = tanh((LOP - LON) / vq).

    steering is the differential RF current normalised to its value with the phases fully
    apart, so it runs from -1 to 1. Points within 10% of either end carry no slope and are left out.
    """
    difference, steering = _checked(difference, steering)
    usable = (np.abs(steering) > 0.05) & (np.abs(steering) < 0.9)
    if usable.sum() < 4 or difference[usable].min() >= 0 or difference[usable].max() <= 0:
        raise FitError("too few points on the quad's transition, or only one side of it")
    d = difference[usable]
    s = np.arctanh(steering[usable])
    gain = float(np.sum(d * s) / np.sum(d * d))
    if gain <= 0:
        raise FitError("the quad steers the wrong way")
    return {"vq": 1.0 / gain}


def fit_one_pole(frequency, magnitude, at):
    """DC gain and pole of a one-pole amplifier, matched at the lowest frequency and at `at`."""
    frequency, magnitude = _checked(frequency, magnitude)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies not increasing")
    if not frequency[0] < at <= frequency[-1]:
        raise FitError(f"{at:g} Hz lies outside the sweep")
    a0 = float(magnitude[0])
    high = float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(magnitude))))
    if a0 <= 0 or high <= 0 or high >= a0:
        raise FitError(f"gain does not fall from {a0:g} to {high:g}")
    return {"a0": a0, "fpole": at / math.sqrt((a0 / high) ** 2 - 1.0)}


def edges(time, values, level):
    """Times at which values cross level, rising and falling, linearly interpolated."""
    time, values = _checked(time, values)
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    when = time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
    return when[above[index + 1]], when[~above[index + 1]]


def lag(time, source, tau):
    """First-order lag of a sampled source, exact for a source that is linear between samples."""
    time, source = _checked(time, source)
    out = np.empty_like(source)
    out[0] = source[0]
    for k in range(1, len(time)):
        step = time[k] - time[k - 1]
        decay = math.exp(-step / tau)
        ramp = (source[k] - source[k - 1]) / step
        out[k] = (source[k] - ramp * tau) + (out[k - 1] - source[k - 1] + ramp * tau) * decay
    return out


def first_after(times, after):
    later = times[times > after]
    if len(later) == 0:
        raise FitError(f"no crossing after {after:g} s")
    return float(later[0])


def fit_lo(time, lo, lop, lon, vdd, start):
    """Lag, edge, overlap and levels of the model's LO path, from one LO driver record.

    On each LO edge the model's lag output crosses VDD/2 - voverlap/2, where the rising
    phase switches, and later VDD/2 + voverlap/2, where the other one falls, so the phases
    overlap high. The lag tlag puts the centre of the two phase crossings as far after the
    LO pin's crossing as in the record, and vedge gives the phases' mean 20-80% edge time.
    """
    time, lo, lop, lon = _checked(time, lo, lop, lon)
    if start >= time[-1]:
        raise FitError("the record ends before the fit window")
    settled = time >= start
    vhigh = float(np.max(lop[settled]))
    vlow = float(np.min(lop[settled]))
    if vhigh - vlow < 0.5 * vdd:
        raise FitError(f"LOP swings only {vhigh - vlow:g} V")
    mid = 0.5 * vdd
    lo_up, lo_down = edges(time, lo, mid)
    lo_edge = first_after(lo_up, start)
    p_up, p_down = edges(time, lop, mid)
    n_up, n_down = edges(time, lon, mid)
    rise = first_after(p_up, lo_edge)
    fall = first_after(n_down, lo_edge)
    if rise - lo_edge > 2.5e-9 or fall - lo_edge > 2.5e-9:
        raise FitError("LOP does not follow LO, or LON does not oppose it, within half a period")
    if fall < rise:
        raise FitError("LON falls before LOP rises: the phases do not overlap high")
    target = 0.5 * (rise + fall) - lo_edge

    # 20-80% edge time of each phase's transition after lo_edge
    spans = []
    for wave, rising in ((lop, True), (lon, False)):
        low_level = vlow + 0.2 * (vhigh - vlow)
        high_level = vlow + 0.8 * (vhigh - vlow)
        low_up, low_down = edges(time, wave, low_level)
        high_up, high_down = edges(time, wave, high_level)
        if rising:
            begin = first_after(low_up, lo_edge)
            end = first_after(high_up, begin)
        else:
            begin = first_after(high_down, lo_edge)
            end = first_after(low_down, begin)
        spans.append(end - begin)
    edge_time = float(np.mean(spans))

    # lag: the centre delay grows with tau, so bisect on it
    window = (time >= lo_edge - 1e-9) & (time <= lo_edge + 2.5e-9)
    t, source = time[window], lo[window]

    def centre(tau):
        out = lag(t, source, tau)
        return crossing(t - lo_edge, out - mid)

    low, high = 1e-13, 2e-9
    if not centre(low) < target < centre(high):
        raise FitError(f"no lag gives a delay of {target:g} s")
    for _ in range(60):
        tau = math.sqrt(low * high)
        if centre(tau) < target:
            low = tau
        else:
            high = tau
    tau = math.sqrt(low * high)
    out = lag(t, source, tau)
    shifted = t - lo_edge
    at_rise = float(np.interp(rise - lo_edge, shifted, out))
    at_fall = float(np.interp(fall - lo_edge, shifted, out))
    overlap = at_fall - at_rise
    rate = np.gradient(out, shifted)
    slope_mean = 0.5 * float(np.interp(rise - lo_edge, shifted, rate) + np.interp(fall - lo_edge, shifted, rate))
    if slope_mean <= 0:
        raise FitError("the lag output does not rise through the phase thresholds")
    # a tanh goes from 20% to 80% over 2 atanh(0.6) of its argument
    vedge = edge_time * slope_mean / (2 * math.atanh(0.6))
    return {"tlag": tau, "vedge": vedge, "voverlap": overlap, "vhigh": vhigh, "vlow": vlow,
            "lo_delay": target, "lo_edge_time": edge_time, "lo_overlap_time": fall - rise}


def gain_error(model_db, transistor_db):
    for value in (model_db, transistor_db):
        if not math.isfinite(value) or value <= -299:
            raise FitError("a gain is missing")
    return abs(model_db - transistor_db)
