"""Known-answer tests of the model's fits to block runs."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.dirname(__file__))
import model_fit  # noqa: E402
from wrdata import write_wrdata  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# reading records

def test_read_table_by_name(tmp_path):
    path = tmp_path / "sweep.dat"
    write_wrdata(path, ["v-sweep", "amps", "other"], [np.arange(20.0), 2 * np.arange(20.0), -np.arange(20.0)])
    table = model_fit.read_table(path, ["other", "amps"], 16)
    assert table["amps"][3] == 6.0
    assert table["other"][3] == -3.0


def test_read_table_missing_file(tmp_path):
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(tmp_path / "absent.dat", ["amps"])


def test_read_table_missing_column(tmp_path):
    path = tmp_path / "sweep.dat"
    write_wrdata(path, ["v-sweep", "amps"], [np.arange(20.0), np.arange(20.0)])
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(path, ["amps", "other"])


def test_read_table_short_record(tmp_path):
    path = tmp_path / "sweep.dat"
    write_wrdata(path, ["v-sweep", "amps"], [np.arange(5.0), np.arange(5.0)])
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(path, ["amps"], 16)


@pytest.mark.parametrize("case", ["garbled.dat", "ragged.dat", "nan.dat"])
def test_read_table_bad_cases(case):
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(os.path.join(CASES, "model_fit", case), ["amps"], 2)


# feedback network

def network_sweeps(r1, r2, header, vdd=1.8, x=1.25, y=1.6, pin=0.9):
    """Currents into the network from the Y and pin sources, solved by hand."""
    volts = y + np.linspace(-0.02, 0.02, 21)
    # the shared header node H between VDD and both R1
    h = (vdd / header + (volts + y) / r1) / (1 / header + 2 / r1)
    own = (volts - x) / r2 + (volts - h) / r1
    other = (y - x) / r2 + (y - h) / r1
    pins = pin + np.linspace(-0.02, 0.02, 21)
    return volts, own, other, pins, (pins - x) / r2


def test_resistors_known_answer():
    fitted = model_fit.fit_resistors(*network_sweeps(534.0, 10e3, 50.0))
    assert fitted["r1"] == pytest.approx(534.0, rel=1e-6)
    assert fitted["r2"] == pytest.approx(10e3, rel=1e-6)


def test_resistors_header_counts():
    # leaving the other side out would put part of the header into R1
    volts, own, other, pins, pin_amps = network_sweeps(534.0, 10e3, 50.0)
    flat = model_fit.fit_resistors(volts, own, other * 0, pins, pin_amps)
    assert flat["r1"] > 560.0


def test_resistors_out_of_order():
    volts, own, other, pins, pin_amps = network_sweeps(534.0, 10e3, 50.0)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_resistors(pins, pin_amps, 0 * pin_amps, volts, own)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_resistors(volts, own, other, pins, -pin_amps)


# converter

def converter_sweep(gm=1.7e-3, isat=520e-6, cubic=0.22, ratio=8.0, offset=0.0, itail=500e-6):
    drive = np.round(np.arange(-0.8, 0.8001, 0.01), 6)
    u = gm * drive / isat
    replica = isat * np.tanh(u + cubic * u ** 3)
    isat_main = ratio * isat * 1.01
    u_main = ratio * gm * drive / isat_main
    main = isat_main * np.tanh(u_main + cubic * u_main ** 3) + offset
    return drive, replica, main, np.full_like(drive, itail), np.full_like(drive, ratio * itail)


def test_converter_known_answer():
    fitted = model_fit.fit_converter(*converter_sweep(offset=2e-6))
    assert fitted["gm"] == pytest.approx(1.7e-3, rel=2e-3)
    assert fitted["n"] == pytest.approx(8.0, rel=1e-3)
    assert fitted["cubic"] == pytest.approx(0.22, abs=0.02)
    assert fitted["isat"] == pytest.approx(520e-6, rel=0.01)
    assert fitted["isat_main"] == pytest.approx(8 * 520e-6 * 1.01, rel=0.01)
    assert fitted["itail"] == pytest.approx(500e-6)
    assert fitted["itail_main"] == pytest.approx(4e-3)
    assert fitted["ioffset"] == pytest.approx(2e-6, rel=1e-3)
    assert fitted["tanh_residual"] < 0.01


def test_converter_plain_tanh():
    # a plain tanh is still 1% short of its limit at the sweep's end, which reads as a small cubic term
    fitted = model_fit.fit_converter(*converter_sweep(cubic=0.0))
    assert fitted["cubic"] == pytest.approx(0.0, abs=0.02)


def test_converter_ratio_below_eight():
    # seven main units against a replica of two: N falls to 3.5
    fitted = model_fit.fit_converter(*converter_sweep(ratio=3.5))
    assert fitted["n"] == pytest.approx(3.5, rel=1e-3)


def test_converter_swapped_sign():
    drive, replica, main, replica_sum, main_sum = converter_sweep()
    with pytest.raises(model_fit.FitError):
        model_fit.fit_converter(drive, -replica, main, replica_sum, main_sum)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_converter(drive, replica, -main, replica_sum, main_sum)


def test_converter_one_sided_sweep():
    drive, replica, main, replica_sum, main_sum = converter_sweep()
    half = drive >= -0.05
    with pytest.raises(model_fit.FitError):
        model_fit.fit_converter(drive[half], replica[half], main[half], replica_sum[half], main_sum[half])


def test_converter_unequal_columns():
    drive, replica, main, replica_sum, main_sum = converter_sweep()
    with pytest.raises(model_fit.FitError):
        model_fit.fit_converter(drive, replica[:-1], main, replica_sum, main_sum)


# quad

def test_quad_known_answer():
    difference = np.linspace(-1.8, 1.8, 181)
    fitted = model_fit.fit_quad(difference, np.tanh(difference / 0.234))
    assert fitted["vq"] == pytest.approx(0.234, rel=1e-6)


def test_quad_reversed():
    difference = np.linspace(-1.8, 1.8, 181)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_quad(difference, -np.tanh(difference / 0.234))


def test_quad_one_side():
    difference = np.linspace(0, 1.8, 91)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_quad(difference, np.tanh(difference / 0.234))


# amplifier A

def test_one_pole_known_answer():
    frequency = np.logspace(4, 8, 81)
    magnitude = 245.0 / np.sqrt(1 + (frequency / 600e3) ** 2)
    fitted = model_fit.fit_one_pole(frequency, magnitude, 6e6)
    assert fitted["a0"] == pytest.approx(245.0, rel=1e-3)
    assert fitted["fpole"] == pytest.approx(600e3, rel=2e-3)


def test_one_pole_rising_gain():
    frequency = np.logspace(4, 8, 81)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_one_pole(frequency, 1 + frequency / 1e6, 6e6)


def test_one_pole_outside_sweep():
    frequency = np.logspace(4, 6, 41)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_one_pole(frequency, 100.0 / np.sqrt(1 + (frequency / 1e5) ** 2), 6e6)


# LO path

def test_lag_step():
    time = np.linspace(0, 1e-9, 1001)
    out = model_fit.lag(time, np.where(time > 0, 1.0, 0.0), 200e-12)
    assert np.interp(200e-12, time, out) == pytest.approx(1 - math.exp(-1), abs=2e-3)


def lo_record(tlag, vedge, voverlap, vdd=1.8, vlow=-0.02, vhigh=1.88, rise=100e-12, swap=False):
    """An LO pin of 5 ns period through the model's own lag and phases."""
    time = np.arange(0, 16e-9, 1e-12)
    phase = np.mod(time, 5e-9)
    lo = np.interp(phase, [0, rise, 2.5e-9, 2.5e-9 + rise, 5e-9], [0, vdd, vdd, 0, 0])
    out = model_fit.lag(time, lo, tlag)
    mid = vdd / 2
    lop = vlow + (vhigh - vlow) * 0.5 * (1 + np.tanh((out - mid + voverlap / 2) / vedge))
    lon = vlow + (vhigh - vlow) * 0.5 * (1 + np.tanh((mid + voverlap / 2 - out) / vedge))
    if swap:
        lop, lon = lon, lop
    return time, lo, lop, lon


def test_lo_known_answer():
    fitted = model_fit.fit_lo(*lo_record(250e-12, 0.08, 0.3), 1.8, 6e-9)
    assert fitted["tlag"] == pytest.approx(250e-12, rel=0.03)
    assert fitted["vedge"] == pytest.approx(0.08, rel=0.05)
    assert fitted["voverlap"] == pytest.approx(0.3, rel=0.05)
    assert fitted["vhigh"] == pytest.approx(1.88, abs=1e-3)
    assert fitted["vlow"] == pytest.approx(-0.02, abs=1e-3)


def test_lo_step_delay():
    # a near step through the lag crosses VDD/2 after tlag ln 2
    fitted = model_fit.fit_lo(*lo_record(200e-12, 0.05, 0.0, rise=1e-12), 1.8, 6e-9)
    assert fitted["lo_delay"] == pytest.approx(200e-12 * math.log(2) + 0.5e-12, abs=2e-12)
    assert fitted["tlag"] == pytest.approx(200e-12, rel=0.02)


def test_lo_swapped_phases():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_lo(*lo_record(250e-12, 0.08, 0.3, swap=True), 1.8, 6e-9)


def test_lo_no_swing():
    time, lo, lop, lon = lo_record(250e-12, 0.08, 0.3)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_lo(time, lo, 0.5 + 0.1 * lop, lon, 1.8, 6e-9)


# comparison

def test_gain_error_both_orders():
    assert model_fit.gain_error(-6.0, -6.25) == pytest.approx(0.25)
    assert model_fit.gain_error(-6.25, -6.0) == pytest.approx(0.25)


@pytest.mark.parametrize("pair", [(-300.0, -6.0), (-6.0, float("nan")), (float("inf"), -6.0)])
def test_gain_error_missing(pair):
    with pytest.raises(model_fit.FitError):
        model_fit.gain_error(*pair)
