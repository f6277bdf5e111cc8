"""Known-answer tests of the trim searches' arithmetic."""

import cmath
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.dirname(__file__))
import spectrum  # noqa: E402
import trim  # noqa: E402
import trim_bench  # noqa: E402
from wrdata import write_wrdata  # noqa: E402


def segment_table(fixed=1.333e-3, unit=33.5e-6):
    # code zero leaves the 16-unit segment on
    return {code: fixed + (code + 16) * unit for code in trim.GAIN_CODES}


def test_ideal_conductance():
    # N (2/pi) R_L G at -6.0 dB with N = 8 and R_L = 50 ohm
    assert trim.ideal_conductance(loss_db=0) == pytest.approx(1.9682e-3, rel=1e-4)
    assert trim.ideal_conductance(-6.0 + 20 * math.log10(2), loss_db=0) == pytest.approx(2 * 1.9682e-3, rel=1e-4)
    assert trim.ideal_conductance(loss_db=1.0) == pytest.approx(1.9682e-3 * 10 ** 0.05, rel=1e-4)


@pytest.mark.parametrize("target, code", [
    (1.869e-3, 0),
    (1.869e-3 + 5 * 33.5e-6, 5),
    (1.869e-3 + 5.4 * 33.5e-6, 5),
    (1.869e-3 + 5.6 * 33.5e-6, 6),
    (1.869e-3 - 7 * 33.5e-6, -7),
    (1.0e-3, -16),
    (3.0e-3, 15),
])
def test_nearest_code(target, code):
    assert trim.nearest_code(segment_table(), target) == code


def test_nearest_code_on_uneven_steps():
    table = segment_table()
    table[3] = table[2] + 1e-9
    assert trim.nearest_code(table, table[3] + 2e-9) == 3


@pytest.mark.parametrize("code, measured, expected", [
    # 1 dB low at code 0: conductance up by 12.2%, 6.8 units of 33.5 uS on 1.869 mS
    (0, -7.0, 7),
    (0, -6.0, 0),
    (0, -5.2, -5),
    (4, -6.3, 6),
    # beyond the range the nearest end is taken
    (0, -9.0, 15),
])
def test_corrected_code(code, measured, expected):
    assert trim.corrected_code(segment_table(), code, measured) == expected


def test_correction_from_a_linear_gain():
    # a gain proportional to conductance is put within half a step by one correction
    table = segment_table()
    scale = 10 ** (-6.3 / 20) / table[0]
    code = trim.corrected_code(table, 0, 20 * math.log10(scale * table[0]))
    gains = {c: 20 * math.log10(scale * table[c]) for c in trim.GAIN_CODES}
    best = min(trim.GAIN_CODES, key=lambda c: abs(gains[c] + 6.0))
    assert code == best


@pytest.mark.parametrize("broken", ["missing", "nan", "negative", "text"])
def test_garbled_conductance_table_fails(broken):
    table = segment_table()
    if broken == "missing":
        del table[-3]
    elif broken == "nan":
        table[-3] = float("nan")
    elif broken == "negative":
        table[-3] = -1e-3
    else:
        table[-3] = "1.9m"
    with pytest.raises(trim.TrimError):
        trim.nearest_code(table, 1.9e-3)
    with pytest.raises(trim.TrimError):
        trim.corrected_code(table, 0, -6.1)


def test_missing_gain_reading_fails():
    with pytest.raises(trim.TrimError):
        trim.corrected_code(segment_table(), 0, None)
    with pytest.raises(trim.TrimError):
        trim.corrected_code(segment_table(), 0, float("nan"))
    with pytest.raises(trim.TrimError):
        trim.corrected_code(segment_table(), 20, -6.1)


@pytest.mark.parametrize("offset, slope, floor", [
    # carrier c0 + k n: the null lies where the part along k vanishes
    (complex(2e-3, 0), complex(-0.5e-4, 0), 0),
    (cmath.rect(3e-3, 0.7), cmath.rect(0.5e-4, 0.7 + math.pi), 0),
    (cmath.rect(3e-3, 0.7) + cmath.rect(1e-4, 0.7 + math.pi / 2), cmath.rect(0.5e-4, 0.7 + math.pi), 1e-4),
    (complex(-1e-3, 2e-4), complex(0.5e-4, 0), 2e-4),
])
def test_carrier_null_known_answer(offset, slope, floor):
    expected = -(offset * slope.conjugate()).real / abs(slope) ** 2
    for second in (8, 40, -25):
        null = trim.carrier_null(0, offset, second, offset + slope * second)
        assert null == pytest.approx(expected, abs=1e-9)
        residual = offset + slope * null
        assert abs(residual) == pytest.approx(floor, abs=1e-12)
        assert trim.quadrature(0, offset, second, offset + slope * second) == pytest.approx(floor, abs=1e-12)


def test_carrier_null_between_any_two_codes():
    offset, slope = cmath.rect(2.2e-3, -1.1), cmath.rect(0.51e-4, 2.0)
    nulls = [trim.carrier_null(a, offset + slope * a, b, offset + slope * b) for a, b in ((0, 30), (-10, 5), (7, 63))]
    assert nulls == pytest.approx([nulls[0]] * 3, abs=1e-9)


@pytest.mark.parametrize("a, b", [
    (complex(1e-3, 0), complex(1e-3, 0)),
    (complex(1e-3, 0), float("nan")),
    (None, complex(1e-3, 0)),
    ("garbled", complex(1e-3, 0)),
])
def test_carrier_null_bad_readings_fail(a, b):
    with pytest.raises(trim.TrimError):
        trim.carrier_null(0, a, 20, b)


def test_carrier_null_same_code_fails():
    with pytest.raises(trim.TrimError):
        trim.carrier_null(5, complex(1e-3, 0), 5, complex(2e-3, 0))


@pytest.mark.parametrize("value, code, outside", [
    (12.4, 12, False), (12.5, 13, False), (-12.5, -12, False), (-12.6, -13, False),
    (63.4, 63, False), (70.0, 63, True), (-80.0, -63, True),
])
def test_round_code(value, code, outside):
    assert trim.round_code(value) == (code, outside)


def test_second_code():
    # 217 uA of main current is about 27 units
    peak = 4 / math.pi * 50 * 217e-6
    assert trim.second_code(complex(0, peak), trim_bench.UNIT_PEAK) == 27
    assert trim.second_code(complex(1e-6, 0), trim_bench.UNIT_PEAK) == 8
    assert trim.second_code(complex(1.0, 0), trim_bench.UNIT_PEAK) == 63


def carrier_record(path, peak, phase, stop=40e-9):
    rng = np.random.default_rng(3)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(20e-12, 100e-12, int(stop / 50e-12)))))
    time = np.append(time[time < stop], stop)
    out = peak * np.cos(2 * np.pi * 200e6 * time + phase)
    write_wrdata(path, ["time", "v(rfp)", "v(rfn)"], [time, 1.6 + out / 2, 1.6 - out / 2])


def test_carrier_reading_known_answer(tmp_path):
    path = tmp_path / "carrier.dat"
    carrier_record(path, 2e-3, 0.4)
    reading = trim_bench.carrier_phasor(str(path))
    assert abs(reading) == pytest.approx(2e-3, rel=1e-3)
    assert cmath.phase(reading) == pytest.approx(0.4, abs=2e-3)
    assert trim.dbm(abs(reading)) == pytest.approx(10 * math.log10(4e-6 / 200 / 1e-3), abs=0.01)


def test_carrier_reading_garbled_fails(tmp_path):
    path = tmp_path / "carrier.dat"
    carrier_record(path, 2e-3, 0.4)
    text = path.read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(spectrum.SpectrumError):
        trim_bench.carrier_phasor(str(path))


def test_carrier_reading_missing_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        trim_bench.carrier_phasor(str(tmp_path / "absent.dat"))


def test_carrier_reading_short_record_fails(tmp_path):
    path = tmp_path / "carrier.dat"
    carrier_record(path, 2e-3, 0.4, stop=30e-9)
    with pytest.raises(spectrum.SpectrumError):
        trim_bench.carrier_phasor(str(path))
