"""Known-answer tests of the sideband, IM3 and LO-feedthrough measurement."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.dirname(__file__))
import spectrum  # noqa: E402
from wrdata import write_wrdata  # noqa: E402

LO = 200e6
START = 100e-9
WINDOW = 200e-9


def uneven_time(stop):
    # ngspice steps are uneven, so the resampler must not assume a grid
    rng = np.random.default_rng(7)
    steps = rng.uniform(5e-12, 25e-12, int(stop / 10e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def mixer_record(path, in_peak, usb_peak, lsb_peak=0.0, lo_peak=0.0, common=0.0, tone=5e6):
    time = uneven_time(START + WINDOW + 20e-9)
    out = (usb_peak * np.cos(2 * np.pi * (LO + tone) * time)
           + lsb_peak * np.cos(2 * np.pi * (LO - tone) * time + 0.3)
           + lo_peak * np.sin(2 * np.pi * LO * time))
    pin = in_peak * np.sin(2 * np.pi * tone * time)
    cm = common * np.sin(2 * np.pi * (LO + tone) * time)
    write_wrdata(path, ["time", "v(rfp)", "v(rfn)", "v(bbp)", "v(bbn)"],
                 [time, 1.5 + cm + out / 2, 1.5 + cm - out / 2, 0.9 + pin / 2, 0.9 - pin / 2])


def run(measure, path):
    args = spectrum.argparse.Namespace(
        measure=measure, file=str(path), start=START, window=WINDOW, lo=LO, tone=5e6,
        tones=(4e6, 5e6), points=1 << 14, prefix="")
    return spectrum.MEASURES[measure](spectrum.load_wrdata(str(path)), args)


def test_gain_known_answer(tmp_path):
    path = tmp_path / "gain.dat"
    mixer_record(path, in_peak=0.0224, usb_peak=0.0224 / 2, lsb_peak=0.0224 / 4)
    figures = run("gain", path)
    assert figures["gain_db"] == pytest.approx(-6.0206, abs=0.01)
    assert figures["lsb_gain_db"] == pytest.approx(-12.041, abs=0.01)
    assert figures["in_dbm"] == pytest.approx(-26.0, abs=0.02)


def test_gain_rejects_common_mode(tmp_path):
    # a sum in place of the difference would read the common-mode tone
    path = tmp_path / "gain.dat"
    mixer_record(path, in_peak=0.0224, usb_peak=0.01, common=0.05)
    figures = run("gain", path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.01 / 0.0224), abs=0.01)


def test_lo_feedthrough_dbm(tmp_path):
    # 1 mV peak differential into 100 ohm is -53.01 dBm
    path = tmp_path / "lo.dat"
    mixer_record(path, in_peak=0.0, usb_peak=0.0, lo_peak=1e-3)
    figures = run("lo", path)
    assert figures["lo_dbm"] == pytest.approx(-53.01, abs=0.02)


def twotone_record(path, tones, products):
    time = uneven_time(1.1e-6)
    low, high = 4e6, 5e6
    out = tones[0] * np.cos(2 * np.pi * (LO + low) * time) + tones[1] * np.cos(2 * np.pi * (LO + high) * time)
    offsets = [2 * low - high, 2 * high - low, -(2 * low - high), -(2 * high - low)]
    for amplitude, offset in zip(products, offsets):
        out = out + amplitude * np.cos(2 * np.pi * (LO + offset) * time + 1.0)
    pin = 0.0224 * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    write_wrdata(path, ["time", "v(rfp)", "v(rfn)", "v(bbp)", "v(bbn)"],
                 [time, 1.5 + out / 2, 1.5 - out / 2, 0.9 + pin / 2, 0.9 - pin / 2])


def twotone(path):
    args = spectrum.argparse.Namespace(
        measure="twotone", file=str(path), start=50e-9, window=1e-6, lo=LO, tone=5e6,
        tones=(4e6, 5e6), points=1 << 15, prefix="")
    return spectrum.measure_twotone(spectrum.load_wrdata(str(path)), args)


@pytest.mark.parametrize("tones,products,expected", [
    # worst product against the weaker tone, with each of them in either place
    ((0.01, 0.02), (1e-4, 3e-5, 2e-5, 1e-5), 20 * math.log10(1e-4 / 0.01)),
    ((0.02, 0.01), (1e-5, 2e-5, 3e-5, 1e-4), 20 * math.log10(1e-4 / 0.01)),
    ((0.02, 0.01), (1e-4, 1e-5, 1e-5, 1e-5), 20 * math.log10(1e-4 / 0.01)),
    ((0.01, 0.02), (1e-5, 1e-5, 1e-5, 1e-4), 20 * math.log10(1e-4 / 0.01)),
])
def test_im3_worst_product_weaker_tone(tmp_path, tones, products, expected):
    path = tmp_path / "twotone.dat"
    twotone_record(path, tones, products)
    figures = twotone(path)
    assert figures["im3_dbc"] == pytest.approx(expected, abs=0.05)


def test_im3_product_frequencies(tmp_path):
    # each product is read at its own frequency, lower and upper sideband apart
    path = tmp_path / "twotone.dat"
    twotone_record(path, (0.01, 0.01), (1e-3, 1e-4, 1e-5, 1e-6))
    figures = twotone(path)
    assert figures["im3_usb_low_dbm"] == pytest.approx(spectrum.dbm(1e-3), abs=0.05)
    assert figures["im3_usb_high_dbm"] == pytest.approx(spectrum.dbm(1e-4), abs=0.05)
    assert figures["im3_lsb_low_dbm"] == pytest.approx(spectrum.dbm(1e-5), abs=0.05)
    assert figures["im3_lsb_high_dbm"] == pytest.approx(spectrum.dbm(1e-6), abs=0.5)


def test_im3_dbc_order():
    assert spectrum.im3_dbc([1.0, 0.5], [0.005, 0.001]) == pytest.approx(-40.0)
    assert spectrum.im3_dbc([0.5, 1.0], [0.001, 0.005]) == pytest.approx(-40.0)


def test_incoherent_tone_fails(tmp_path):
    path = tmp_path / "gain.dat"
    mixer_record(path, in_peak=0.02, usb_peak=0.01)
    with pytest.raises(spectrum.SpectrumError, match="coherent"):
        spectrum.amplitude(np.zeros(1024), WINDOW, 207.3e6)


def test_window_outside_record_fails(tmp_path):
    path = tmp_path / "gain.dat"
    mixer_record(path, in_peak=0.02, usb_peak=0.01)
    record = spectrum.load_wrdata(str(path))
    with pytest.raises(spectrum.SpectrumError, match="outside"):
        spectrum.resample(record["time"], record["v(rfp)"], 200e-9, 200e-9, 4096)


def test_missing_file_fails(tmp_path):
    assert spectrum.main(["gain", str(tmp_path / "none.dat"), "--start", "1e-7", "--window", "2e-7"]) == 2


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "gain.dat"
    time = uneven_time(400e-9)
    write_wrdata(path, ["time", "v(rfp)", "v(bbp)"], [time, time * 0, time * 0])
    assert spectrum.main(["gain", str(path), "--start", "1e-7", "--window", "2e-7"]) == 2


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "gain.dat"
    mixer_record(path, in_peak=0.02, usb_peak=0.01)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert spectrum.main(["gain", str(path), "--start", "1e-7", "--window", "2e-7"]) == 2


def test_non_finite_data_fails(tmp_path):
    path = tmp_path / "gain.dat"
    mixer_record(path, in_peak=0.02, usb_peak=0.01)
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[1] = "nan"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert spectrum.main(["gain", str(path), "--start", "1e-7", "--window", "2e-7"]) == 2


def test_printed_figures(tmp_path, capsys):
    path = tmp_path / "gain.dat"
    mixer_record(path, in_peak=0.0224, usb_peak=0.0112)
    assert spectrum.main(["gain", str(path), "--start", str(START), "--window", str(WINDOW)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(-6.02, abs=0.01)


def wake_record(path, ready_at, sideband_from, vdd=1.8, enable_at=100e-9, disable_at=2.6e-6):
    time = np.arange(0.0, 2.8e-6, 20e-12)
    pin = 0.0224 * np.sin(2 * np.pi * 5e6 * time)
    out = np.where(time >= sideband_from, 0.0112, 0.0) * np.cos(2 * np.pi * 205e6 * time)
    en = np.where((time >= enable_at) & (time < disable_at), vdd, 0.0)
    ready = np.where((time >= ready_at) & (time < disable_at), vdd, 0.0)
    write_wrdata(path, ["time", "v(rfp)", "v(rfn)", "v(bbp)", "v(bbn)", "v(en)", "v(ready)"],
                 [time, 1.5 + out / 2, 1.5 - out / 2, 0.9 + pin / 2, 0.9 - pin / 2, en, ready])


def wake(path, ready_may_stay_low=False):
    args = spectrum.argparse.Namespace(
        measure="wake", file=str(path), start=0.0, window=200e-9, lo=LO, tone=5e6,
        tones=(4e6, 5e6), points=4096, prefix="", ready_may_stay_low=ready_may_stay_low)
    return spectrum.measure_wake(spectrum.load_wrdata(str(path)), args)


@pytest.mark.parametrize("ready_at,sideband_from,wake_us", [
    # the later of READY and the settled sideband, in both orders; a window counts as
    # settled once 94.4% of it holds the final tone (0.5 dB)
    (1.25e-6, 1.0e-6, 1.15),
    (0.9e-6, 1.3e-6, 1.39),
])
def test_wake_picks_later_event(tmp_path, ready_at, sideband_from, wake_us):
    path = tmp_path / "top.dat"
    wake_record(path, ready_at, sideband_from)
    figures = wake(path)
    assert figures["gain_db"] == pytest.approx(-6.0206, abs=0.01)
    assert figures["ready_us"] == pytest.approx((ready_at - 100e-9) * 1e6, abs=0.002)
    assert figures["wake_us"] == pytest.approx(wake_us, abs=0.011)
    settle_after_ready = wake_us - figures["ready_us"] if sideband_from > ready_at else None
    if settle_after_ready is not None:
        assert figures["settle_after_ready_us"] == pytest.approx(settle_after_ready, abs=0.011)
    else:
        assert figures["settle_after_ready_us"] < 0


def test_wake_without_ready_fails(tmp_path):
    path = tmp_path / "top.dat"
    wake_record(path, ready_at=5e-6, sideband_from=1e-6)
    with pytest.raises(spectrum.SpectrumError, match="crossing"):
        wake(path)


def test_wake_without_ready_where_allowed(tmp_path):
    # a missing bias current: READY stays low and the sideband never appears
    path = tmp_path / "top.dat"
    wake_record(path, ready_at=5e-6, sideband_from=5e-6)
    figures = wake(path, ready_may_stay_low=True)
    assert figures["ready_rose"] == 0
    assert "ready_us" not in figures and "wake_us" not in figures
    assert figures["gain_db"] < -200


def test_wake_with_ready_where_it_may_stay_low(tmp_path):
    path = tmp_path / "top.dat"
    wake_record(path, ready_at=1.25e-6, sideband_from=1.0e-6)
    figures = wake(path, ready_may_stay_low=True)
    assert "ready_rose" not in figures
    assert figures["ready_us"] == pytest.approx(1.15, abs=0.002)


def ripple_record(path, depth=0.0, deviation=0.0, am_phase=0.4, pm_phase=1.1, extra=None,
                  ripple_peak=0.02, names=None):
    time = uneven_time(1.16e-6)
    ripple = 2 * np.pi * 1e6 * time
    gain = 1 + depth * np.cos(ripple + am_phase)
    phase = deviation * np.cos(ripple + pm_phase)
    out = 0.011 * gain * np.cos(2 * np.pi * (LO + 5e6) * time + 0.7 + phase)
    for offset, peak in (extra or {}).items():
        out = out + peak * np.cos(2 * np.pi * (LO + offset) * time + 0.2)
    pin = 0.0224 * np.sin(2 * np.pi * 5e6 * time)
    supply = 1.8 + ripple_peak * np.sin(ripple)
    columns = {"time": time, "v(rfp)": 1.5 + out / 2, "v(rfn)": 1.5 - out / 2,
               "v(bbp)": 0.9 + pin / 2, "v(bbn)": 0.9 - pin / 2, "v(vdd)": supply}
    names = names or list(columns)
    write_wrdata(path, names, [columns[name] for name in names])


def ripple(path):
    args = spectrum.argparse.Namespace(
        measure="ripple", file=str(path), start=150e-9, window=1e-6, lo=LO, tone=5e6,
        tones=(4e6, 5e6), ripple=1e6, points=1 << 15, prefix="")
    return spectrum.measure_ripple(spectrum.load_wrdata(str(path)), args)


def test_ripple_am_alone(tmp_path):
    # 1% AM puts each sideband at -46.02 dBc and no phase part
    path = tmp_path / "ripple.dat"
    ripple_record(path, depth=0.01)
    figures = ripple(path)
    assert figures["supply_ripple_mv"] == pytest.approx(20.0, abs=0.05)
    assert figures["ripple_am_dbc"] == pytest.approx(-46.02, abs=0.05)
    assert figures["ripple_pm_dbc"] < -80
    assert figures["ripple_upper_dbc"] == pytest.approx(-46.02, abs=0.05)
    assert figures["ripple_lower_dbc"] == pytest.approx(-46.02, abs=0.05)
    assert figures["am_pct_per_v"] == pytest.approx(50.0, rel=0.01)


def test_ripple_pm_alone(tmp_path):
    # 10 mrad of phase is the same sideband level as 1% AM, read as PM only
    path = tmp_path / "ripple.dat"
    ripple_record(path, deviation=0.01)
    figures = ripple(path)
    assert figures["ripple_pm_dbc"] == pytest.approx(-46.02, abs=0.05)
    assert figures["ripple_am_dbc"] < -80
    assert figures["pm_deg_per_v"] == pytest.approx(math.degrees(0.01) / 0.02, rel=0.01)


def test_ripple_am_and_pm_apart(tmp_path):
    # 2% AM and 5 mrad PM at unrelated phases
    path = tmp_path / "ripple.dat"
    ripple_record(path, depth=0.02, deviation=0.005)
    figures = ripple(path)
    assert figures["ripple_am_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.05)
    assert figures["ripple_pm_dbc"] == pytest.approx(20 * math.log10(0.0025), abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.011 / 0.0224), abs=0.01)


@pytest.mark.parametrize("lower,upper", [(2e-5, 5e-5), (5e-5, 2e-5)])
def test_ripple_worst_sideband(tmp_path, lower, upper):
    path = tmp_path / "ripple.dat"
    ripple_record(path, extra={5e6 - 1e6: lower, 5e6 + 1e6: upper})
    figures = ripple(path)
    assert figures["ripple_lower_dbc"] == pytest.approx(20 * math.log10(lower / 0.011), abs=0.05)
    assert figures["ripple_upper_dbc"] == pytest.approx(20 * math.log10(upper / 0.011), abs=0.05)
    assert figures["ripple_dbc"] == pytest.approx(20 * math.log10(5e-5 / 0.011), abs=0.05)


@pytest.mark.parametrize("lower,upper", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_ripple_carrier_sidebands(tmp_path, lower, upper):
    path = tmp_path / "ripple.dat"
    ripple_record(path, extra={-1e6: lower, 1e6: upper})
    figures = ripple(path)
    assert figures["carrier_ripple_dbc"] == pytest.approx(20 * math.log10(3e-6 / 0.011), abs=0.05)


def test_ripple_without_supply_vector_fails(tmp_path):
    path = tmp_path / "ripple.dat"
    ripple_record(path, depth=0.01, names=["time", "v(rfp)", "v(rfn)", "v(bbp)", "v(bbn)"])
    assert spectrum.main(["ripple", str(path), "--start", "150e-9", "--window", "1e-6"]) == 2


def test_ripple_quiet_supply_fails(tmp_path):
    path = tmp_path / "ripple.dat"
    ripple_record(path, depth=0.01, ripple_peak=0.0)
    with pytest.raises(spectrum.SpectrumError, match="no supply ripple"):
        ripple(path)


def test_ripple_garbled_data_fails(tmp_path):
    path = tmp_path / "ripple.dat"
    ripple_record(path, depth=0.01)
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:20]
    path.write_text("\n".join(lines) + "\n")
    assert spectrum.main(["ripple", str(path), "--start", "150e-9", "--window", "1e-6"]) == 2
