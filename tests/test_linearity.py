#!/usr/bin/env python3
# Linearity code tests

import itertools
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import linearity  # noqa: E402

BITS = 8
CODES = 2 ** BITS
HITS = 64
SAMPLES = 4096
CYCLES = 1945


def ramp(hits=HITS, overdrive=2):
    # Input in LSB, from below code 0 to above code 255, hits points a code
    steps = np.arange((CODES + 2 * overdrive) * hits)
    return (steps + 0.5) / hits - overdrive


def quantise(levels):
    return np.clip(np.floor(levels), 0, CODES - 1).astype(int)


def bridge_weights(a):
    # MSB array 128..16 LSB, LSB array 8..1 units weighing 16 a each
    return np.array([128, 64, 32, 16, 128 * a, 64 * a, 32 * a, 16 * a])


def successive_approximation(levels, weights):
    codes = np.zeros(levels.shape, dtype=int)
    for bit in range(BITS - 1, -1, -1):
        trial = codes | (1 << bit)
        bits = (trial[:, None] >> np.arange(BITS - 1, -1, -1)) & 1
        keep = levels >= bits @ weights
        codes = np.where(keep, trial, codes)
    return codes


def sine(amplitude_lsb, cycles=CYCLES, phase=0.3):
    n = np.arange(SAMPLES)
    return CODES / 2 + amplitude_lsb * np.sin(2 * np.pi * cycles * n / SAMPLES + phase)


# Ramp histogram

def test_ideal_ramp_has_zero_dnl():
    print("ideal quantiser, ramp of 64 hits a code")
    result = linearity.ramp_dnl(quantise(ramp()))
    assert result.largest == 0.0
    assert result.smallest == 0.0
    assert result.missing == []
    assert result.hits[1:CODES - 1].tolist() == [HITS] * (CODES - 2)


def test_end_codes_are_left_out():
    result = linearity.ramp_dnl(quantise(ramp(overdrive=20)))
    assert result.hits[0] > HITS and result.hits[CODES - 1] > HITS
    assert result.largest == 0.0 and result.smallest == 0.0


@pytest.mark.parametrize("error", [-0.03, -0.01, 0.01, 0.03])
def test_bridge_error_gives_boundary_dnl(error):
    a = (1 + error) / 16
    expected = 15 * (1 - 16 * a)
    print(f"LSB-array weight {a:.5f}, bridge equation {expected:+.3f} LSB")
    result = linearity.ramp_dnl(successive_approximation(ramp(hits=256), bridge_weights(a)))
    for boundary in range(15, CODES - 16, 16):
        measured = linearity.dnl_at(result, boundary)
        assert np.sign(measured) == np.sign(expected)
        assert measured == pytest.approx(expected, abs=0.02)
    inside = linearity.dnl_at(result, 100)
    assert inside == pytest.approx(16 * a - 1, abs=0.02)
    assert result.missing == []


def test_bridge_error_breaks_a_code():
    # An LSB array 10% heavy narrows each boundary code below zero width
    result = linearity.ramp_dnl(successive_approximation(ramp(), bridge_weights(1.1 / 16)))
    assert result.missing == list(range(15, CODES - 16, 16))
    assert result.smallest == -1.0


@pytest.mark.parametrize("order", list(itertools.permutations([70, 58, 64, 61])))
def test_worst_dnl_in_any_order(order):
    codes = list(range(CODES)) * HITS
    for code, hits in zip([5, 90, 160, 230], order):
        codes += [code] * (hits - HITS)
        if hits < HITS:
            for _ in range(HITS - hits):
                codes.remove(code)
    result = linearity.ramp_dnl(np.array(codes))
    mean = (HITS * (CODES - 6) + sum(order)) / (CODES - 2)
    assert result.largest == pytest.approx(70 / mean - 1)
    assert result.smallest == pytest.approx(58 / mean - 1)
    assert result.largest_code == [5, 90, 160, 230][order.index(70)]
    assert result.smallest_code == [5, 90, 160, 230][order.index(58)]


def test_missing_code_is_listed():
    codes = quantise(ramp())
    codes = codes[codes != 77]
    result = linearity.ramp_dnl(codes)
    assert result.missing == [77]
    assert result.smallest == -1.0
    assert result.smallest_code == 77


# Coherent sine

def test_ideal_sine_at_minus_half_dbfs():
    amplitude = CODES / 2 * 10 ** (-0.5 / 20)
    value = linearity.sndr_db(quantise(sine(amplitude)), CYCLES)
    print(f"ideal quantiser, -0.5 dBFS: {value:.2f} dB")
    assert value == pytest.approx(49.4, abs=0.1)


def test_ideal_sine_at_full_scale():
    value = linearity.sndr_db(quantise(sine(CODES / 2 - 1e-6)), CYCLES)
    print(f"ideal quantiser, 0 dBFS: {value:.2f} dB")
    assert value == pytest.approx(49.9, abs=0.1)


def test_sndr_of_two_tones():
    # A tone 100 times smaller than the signal sets the SNDR to 40 dB
    spur = 1000
    samples = sine(100.0) + sine(1.0, cycles=spur, phase=1.1)
    assert linearity.sndr_db(samples, CYCLES) == pytest.approx(40.0, abs=1e-6)

    # Doubling the signal must read 6.02 dB higher
    doubled = sine(200.0) + sine(1.0, cycles=spur, phase=1.1)
    assert linearity.sndr_db(doubled, CYCLES) == pytest.approx(40.0 + 20 * np.log10(2), abs=1e-6)

    # Taking the spur's bin as the signal must turn the figure round
    assert linearity.sndr_db(samples, spur) == pytest.approx(-40.0, abs=1e-6)


def test_sndr_ignores_dc():
    samples = sine(100.0) + sine(1.0, cycles=7)
    assert linearity.sndr_db(samples + 50.0, CYCLES) == pytest.approx(linearity.sndr_db(samples, CYCLES))


def test_sndr_refuses_a_bad_bin():
    with pytest.raises(ValueError):
        linearity.sndr_db(sine(100.0), SAMPLES // 2)
    with pytest.raises(ValueError):
        linearity.sndr_db(sine(100.0), 0)


# Code files

def test_code_file_round_trip(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n17\n255\n")
    assert linearity.read_codes(path).tolist() == [0, 17, 255]


def test_missing_code_file(tmp_path):
    with pytest.raises(linearity.CodeFileError, match="no code file"):
        linearity.read_codes(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n\n", "  \n"])
def test_empty_code_file(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(linearity.CodeFileError, match="no codes"):
        linearity.read_codes(path)


@pytest.mark.parametrize("text", ["12\nx7\n", "12\n3.5\n", "12 13\n", "12\n256\n", "-1\n", "12\n\x00\x01\n"])
def test_garbled_code_file(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(linearity.CodeFileError):
        linearity.read_codes(path)
