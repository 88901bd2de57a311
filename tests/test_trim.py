"""Trim procedure against readings with known answers."""

import math
import os
import re

import pytest

from sissyncpump.trim import TrimError, trim_code

UA = 1e-6


def test_known_mismatch_either_way():
    # UP 2% strong needs four more DN units; UP 2% weak needs four fewer
    assert trim_code(51 * UA, -50 * UA).code == 20
    assert trim_code(50 * UA, -51 * UA).code == 12


def test_exact_code_is_reported():
    result = trim_code(51 * UA, -50 * UA)
    assert result.exact == pytest.approx(20.0)
    assert not result.saturated


def test_balanced_readings_keep_the_nominal_code():
    assert trim_code(50 * UA, -50 * UA).code == 16


def test_present_code_is_taken_into_account():
    # at code 20 the DN source already holds 204 units
    assert trim_code(51 * UA, -51 * UA, code_now=20).code == 20
    assert trim_code(50 * UA, -51 * UA, code_now=20).code == 16


@pytest.mark.parametrize("up, dn", [(-50 * UA, 51 * UA), (-51 * UA, 50 * UA)])
def test_swapped_readings_are_refused(up, dn):
    with pytest.raises(TrimError, match="wrong sign"):
        trim_code(up, dn)


@pytest.mark.parametrize("up, dn", [
    ("5.1e-5 uA", -50 * UA), (50 * UA, "-5.1e-5 uA"),
    (None, -50 * UA), (50 * UA, None),
    (math.nan, -50 * UA), (50 * UA, math.nan),
    ("", -50 * UA), (50 * UA, [1]),
])
def test_garbled_readings_are_refused(up, dn):
    with pytest.raises(TrimError):
        trim_code(up, dn)


@pytest.mark.parametrize("up, dn", [(50 * UA, -5 * UA), (5 * UA, -50 * UA), (500 * UA, -50 * UA), (50 * UA, -500 * UA)])
def test_reading_a_decade_off_is_refused(up, dn):
    with pytest.raises(TrimError, match="outside Icp"):
        trim_code(up, dn)


@pytest.mark.parametrize("up, dn", [
    (56 * UA, -50 * UA),   # needs code 40
    (50 * UA, -56 * UA),   # the same readings the other way round need code -5.4
    (45 * UA, -50 * UA),   # needs code -4
    (50 * UA, -45 * UA),   # the other way round needs code 38.2
])
def test_codes_out_of_span_are_refused(up, dn):
    with pytest.raises(TrimError, match="need code"):
        trim_code(up, dn)


def test_half_a_step_beyond_the_end_is_saturated_not_refused():
    dn = -50 * UA
    top = trim_code(215.4 / 200 * 50 * UA, dn)
    assert (top.code, top.saturated) == (31, True)
    bottom = trim_code(183.6 / 200 * 50 * UA, dn)
    assert (bottom.code, bottom.saturated) == (0, True)
    with pytest.raises(TrimError):
        trim_code(215.6 / 200 * 50 * UA, dn)
    with pytest.raises(TrimError):
        trim_code(183.4 / 200 * 50 * UA, dn)


def logged_readings():
    """The trim bench's readings and codes at two corners, from tests/cases."""
    path = os.path.join(os.path.dirname(__file__), "cases", "trim_readings.txt")
    number = r"([-+]?\d+\.\d+)"
    found = {}
    with open(path) as stream:
        for line in stream:
            reading = re.match(rf"(\w+): tester: UP-only {number} uA, DN-only {number} uA at code 16", line)
            code = re.match(r"(\w+): code = (\d+)$", line.strip())
            if reading:
                found.setdefault(reading.group(1), {})["readings"] = (float(reading.group(2)) * 1e-6, float(reading.group(3)) * 1e-6)
            elif code:
                found.setdefault(code.group(1), {})["code"] = int(code.group(2))
    return found


def test_the_procedure_gives_the_code_that_the_bench_found():
    logged = logged_readings()
    assert sorted(logged) == ["ss_cold", "tt"]
    for corner, entry in logged.items():
        result = trim_code(*entry["readings"])
        print(f"{corner}: readings {entry['readings']}, code {result.code}, bench {entry['code']}")
        assert result.code == entry["code"]
        assert not result.saturated
