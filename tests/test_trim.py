#!/usr/bin/env python3
# Bridge trim arithmetic and cdac10 weight deck tests

import itertools
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import cdac10_weights  # noqa: E402
from model import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN_TABLE = CASES / "trim_cdac10_seed1.table"
IDEAL_CDAC = CASES / "trim_ideal_cdac10.spice"


def split_weights(bits, a):
    # Ideal split DAC in LSB: the MSB half binary, the LSB half scaled by 2^(N/2) a, and S equal to the MSB half's LSB
    half = bits // 2
    msb = 2.0 ** np.arange(bits - 1, half - 1, -1)
    lsb = 2.0 ** np.arange(half - 1, -1, -1) * 2 ** half * a
    return np.concatenate([msb, lsb]), 2.0 ** half


def brute_force_worst(row, sampling, sampled):
    # Plain loops over every code, apart from the code under test
    bits = len(row)
    w_in = sum(row[:sampled]) + sampling
    level = [sum(row[index] for index in range(bits) if code >> (bits - 1 - index) & 1) for code in range(2 ** bits)]
    return max(abs((level[code + 1] - level[code]) * 2 ** bits / w_in - 1) for code in range(1, 2 ** bits - 1))


# DNL of one set of weights

@pytest.mark.parametrize("bits", [8, 10])
def test_ideal_weights_give_zero_dnl(bits):
    weights, sampling = split_weights(bits, 2.0 ** -(bits // 2))
    w_in = trim.input_weight(weights, sampling, bits // 2)
    assert w_in == 2 ** bits
    result = trim.linearity(weights, w_in)
    assert result.dnl.size == 2 ** bits - 2
    assert result.worst == 0.0
    assert trim.levels(weights).tolist() == list(range(2 ** bits))


@pytest.mark.parametrize("bits", [8, 10])
@pytest.mark.parametrize("error", [-0.03, -0.005, 0.005, 0.03])
def test_bridge_error_at_every_boundary(bits, error):
    half = 2 ** (bits // 2)
    a = (1 + error) / half
    expected = (half - 1) * (1 - half * a)
    weights, sampling = split_weights(bits, a)
    result = trim.linearity(weights, trim.input_weight(weights, sampling, bits // 2))
    boundaries = list(range(half - 1, 2 ** bits - 1, half))
    assert result.dnl[np.array(boundaries) - 1] == pytest.approx(expected, abs=1e-9)
    inside = [code for code in range(1, 2 ** bits - 1) if code not in boundaries]
    assert result.dnl[np.array(inside) - 1] == pytest.approx(half * a - 1, abs=1e-9)
    assert result.worst == pytest.approx(abs(expected), abs=1e-9)
    assert (result.smallest_code if expected < 0 else result.largest_code) in boundaries


@pytest.mark.parametrize("bits, bit", [(10, 3), (10, 7), (8, 2), (8, 5)])
def test_doubled_weight_is_caught(bits, bit):
    weights, sampling = split_weights(bits, 2.0 ** -(bits // 2))
    weights[bits - 1 - bit] *= 2
    result = trim.linearity(weights, 2 ** bits)
    assert result.largest == pytest.approx(2 ** bit)
    assert result.largest_code == 2 ** bit - 1
    assert result.smallest == pytest.approx(-(2 ** bit))
    assert result.smallest_code == 2 ** (bit + 1) - 1


@pytest.mark.parametrize("bits", [8, 10])
def test_swapped_sign_is_caught(bits):
    weights, sampling = split_weights(bits, 2.0 ** -(bits // 2))
    weights[-1] = -weights[-1]
    result = trim.linearity(weights, 2 ** bits)
    assert result.largest == pytest.approx(2.0) and result.largest_code == 1
    assert result.smallest == pytest.approx(-2.0) and result.smallest_code == 2

    # A negative input weight turns every code round
    weights[-1] = -weights[-1]
    result = trim.linearity(weights, -(2 ** bits))
    assert result.worst == pytest.approx(2.0)
    assert result.largest == pytest.approx(-2.0)


# Choice of the trim code

@pytest.mark.parametrize("order", list(itertools.permutations([0.30, 0.12, 0.21])))
def test_least_worst_in_any_order(order):
    worst = np.full(32, 1.0)
    places = [3, 16, 27]
    worst[places] = order
    code, margin = trim.choose(worst)
    assert code == places[order.index(0.12)]
    assert margin == min(code, 31 - code)


@pytest.mark.parametrize("low, high", [(4, 25), (25, 4)])
def test_unequal_values_in_both_orders(low, high):
    worst = np.full(32, 1.0)
    worst[low] = 0.1
    worst[high] = 0.1000001
    assert trim.choose(worst) == (low, min(low, 31 - low))


def test_tie_goes_to_the_middle():
    worst = np.full(32, 1.0)
    worst[[9, 20]] = 0.2
    assert trim.choose(worst) == (20, 11)
    worst[[12, 20]] = 0.2
    assert trim.choose(worst) == (12, 12)
    worst[[15, 17]] = 0.1
    assert trim.choose(worst) == (15, 15)
    assert trim.choose(np.full(32, 0.4)) == (16, 15)


@pytest.mark.parametrize("bits, target", [(10, 21), (10, 3), (8, 12), (8, 29)])
def test_search_finds_the_bridge_code(bits, target):
    # The LSB-array weight rises by 0.3% a trim code and is exact at the target
    half = 2 ** (bits // 2)
    rows = [split_weights(bits, (1 + 0.003 * (code - target)) / half) for code in range(32)]
    choice = trim.search(np.array([row for row, _ in rows]), np.array([sampling for _, sampling in rows]), bits // 2)
    assert choice.code == target
    assert choice.margin == min(target, 31 - target)
    assert choice.worst[target] == pytest.approx(0.0, abs=1e-9)
    assert choice.worst[target + 1] == pytest.approx((half - 1) * half * 0.003 / half, rel=1e-6)


# Trim tables

def test_known_table_picks_the_known_code():
    bits, sampling = trim.read_table(KNOWN_TABLE)
    assert bits.shape == (32, 10)
    choice = trim.search(bits, sampling, cdac10_weights.SAMPLED)
    assert (choice.code, choice.margin) == (17, 14)
    assert choice.worst[17] == pytest.approx(0.1481, abs=1e-4)
    assert choice.linearity.largest_code == 255
    for code in (16, 17, 18):
        assert choice.worst[code] == pytest.approx(brute_force_worst(list(bits[code]), sampling[code], 5), abs=1e-12)


def test_table_round_trip(tmp_path):
    bits, sampling = trim.read_table(KNOWN_TABLE)
    path = tmp_path / "copy.table"
    trim.write_table(path, bits, sampling, "copy")
    again = trim.read_table(path)
    assert np.array_equal(again[0], bits) and np.array_equal(again[1], sampling)


def test_missing_table(tmp_path):
    with pytest.raises(trim.TrimError, match="no trim table"):
        trim.read_table(tmp_path / "absent.table")


@pytest.mark.parametrize("old, new", [
    ("\n5 ", "\n6 "),
    ("\n5 0.", "\n5 x."),
    ("\n5 0.", "\n5 nan 0."),
    ("\n5 0.", "\n5 inf "),
    ("\n31 ", "\n#31 "),
])
def test_garbled_table(tmp_path, old, new):
    text = KNOWN_TABLE.read_text()
    assert old in text
    path = tmp_path / "garbled.table"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(trim.TrimError):
        trim.read_table(path, codes=32)


@pytest.mark.parametrize("text", ["", "# title only\n", "0 0.5 0.25\n1 0.5\n", "0 0.5\n"])
def test_short_table(tmp_path, text):
    path = tmp_path / "short.table"
    path.write_text(text)
    with pytest.raises(trim.TrimError):
        trim.read_table(path)


def test_bad_weights_are_refused():
    weights, sampling = split_weights(10, 1 / 32)
    with pytest.raises(trim.TrimError):
        trim.linearity(np.append(weights[:-1], np.nan), 1024)
    with pytest.raises(trim.TrimError):
        trim.linearity(weights, 0.0)
    with pytest.raises(trim.TrimError):
        trim.search(np.tile(weights, (32, 1)), np.full(31, sampling), 5)
    with pytest.raises(trim.TrimError):
        trim.choose([])


# Weight deck

def deck_output(table, tend=None):
    lines = [f"result tend {cdac10_weights.STOP * 1e-9 if tend is None else tend}"]
    for code, row in enumerate(table):
        lines += [f"result w_{plate}_t{code} {value}" for plate, value in zip(cdac10_weights.PLATES, row)]
    return "\n".join(lines) + "\n"


def test_parse_round_trip():
    bits, sampling = trim.read_table(KNOWN_TABLE)
    parsed = cdac10_weights.parse(deck_output(np.column_stack([bits, sampling])))
    assert np.array_equal(parsed[0], bits) and np.array_equal(parsed[1], sampling)


def garble(table, text):
    # Each case spoils the printed results in one way
    return {
        "missing": lambda: text.replace("result w_b3_t12 ", "result w_b3_t12x ", 1),
        "not finite": lambda: deck_output(np.where(np.arange(table.size).reshape(table.shape) == 351, np.nan, table)),
        "negative": lambda: deck_output(table * np.where(np.arange(table.size).reshape(table.shape) == 9, -1, 1)),
        "not a number": lambda: text.replace("result w_b0_t0 0.", "result w_b0_t0 0.x", 1),
        "stopped early": lambda: deck_output(table, tend=1e-6),
        "no end time": lambda: text.replace("result tend ", "result begin ", 1),
    }


@pytest.mark.parametrize("case", ["missing", "not finite", "negative", "not a number", "stopped early", "no end time"])
def test_parse_refuses_bad_output(case):
    bits, sampling = trim.read_table(KNOWN_TABLE)
    table = np.column_stack([bits, sampling])
    text = deck_output(table)
    spoiled = garble(table, text)[case]()
    assert spoiled != text
    with pytest.raises(cdac10_weights.WeightError):
        cdac10_weights.parse(spoiled)


def ideal_weights():
    # Two floating top plates of the ideal case, an off trim capacitor in series with its plate load
    msb = [2400, 1200, 600, 300, 150]
    lsb = [2400, 1200, 600, 300, 150]
    trims = [15, 30, 60, 120, 240]
    loads = [2, 2, 3, 3, 4]
    bridge = 160
    rows = []
    for code in range(32):
        bank = sum(c if code >> bit & 1 else c * p / (c + p) for bit, (c, p) in enumerate(zip(trims, loads)))
        top = sum(msb) + 150 + 30 + bridge
        topl = sum(lsb) + 150 + 40 + bridge + bank
        determinant = top * topl - bridge ** 2
        rows.append([c * topl / determinant for c in msb] + [c * bridge / determinant for c in lsb]
                    + [150 * topl / determinant])
    return np.array(rows)


def test_deck_on_an_ideal_array(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner of the ideal case\n.param vdd=1.2 vref=0.9 vcm=0.45\n")
    deck = tmp_path / "weights.sp"
    deck.write_text("\n".join(cdac10_weights.deck(header, IDEAL_CDAC)) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    bits, sampling = cdac10_weights.parse(result.stdout)
    expected = ideal_weights()
    assert bits == pytest.approx(expected[:, :-1], rel=2e-5)
    assert sampling == pytest.approx(expected[:, -1], rel=2e-5)

    # Printed to six digits, the weights give the DNL of the exact ones within 0.005 LSB
    for code in (0, 16, 31):
        exact = trim.linearity(expected[code, :-1], trim.input_weight(expected[code, :-1], expected[code, -1], 5))
        measured = trim.linearity(bits[code], trim.input_weight(bits[code], sampling[code], 5))
        assert np.max(np.abs(measured.dnl - exact.dnl)) < 0.005


def test_deck_without_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner of the ideal case\n.param vdd=1.2 vref=0.9 vcm=0.45\n")
    deck = tmp_path / "weights.sp"
    deck.write_text("\n".join(cdac10_weights.deck(header, tmp_path / "absent.spice")) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    with pytest.raises(cdac10_weights.WeightError):
        cdac10_weights.parse(result.stdout)


# DNL across one boundary from a transistor ramp

def test_ramp_of_ideal_codes():
    codes = [510] * 4 + [511] * 8 + [512] * 8 + [513] * 4
    assert trim.ramp_boundary(codes, 0.125, 512) == [(511, 0.0), (512, 0.0)]


@pytest.mark.parametrize("wide, narrow", [(511, 512), (512, 511)])
def test_ramp_picks_unequal_widths_in_both_orders(wide, narrow):
    hits = {510: 3, 511: 8, 512: 8, 513: 2}
    hits[wide] = 12
    hits[narrow] = 4
    codes = [code for code in sorted(hits) for _ in range(hits[code])]
    result = dict(trim.ramp_boundary(codes, 0.125, 512))
    assert result[wide] == pytest.approx(0.5)
    assert result[narrow] == pytest.approx(-0.5)


def test_ramp_step_scales_the_width():
    codes = [510, 511, 511, 512, 512, 512, 512, 513]
    assert trim.ramp_boundary(codes, 0.25, 512) == [(511, -0.5), (512, 0.0)]
    assert trim.ramp_boundary(codes, 0.5, 512) == [(511, 0.0), (512, 1.0)]


def test_missing_code_reads_minus_one():
    codes = [510] * 4 + [511] * 16 + [513] * 4
    assert trim.ramp_boundary(codes, 0.125, 512) == [(511, 1.0), (512, -1.0)]


@pytest.mark.parametrize("codes", [
    [511, 511, 512, 513],
    [510, 511, 512, 512],
    [],
])
def test_ramp_short_of_the_boundary_fails(codes):
    with pytest.raises(trim.TrimError):
        trim.ramp_boundary(codes, 0.125, 512)


@pytest.mark.parametrize("codes, step", [
    ([510, 512, 511, 513], 0.125),
    ([510, "x", 512, 513], 0.125),
    ([510, 511, 512, 513], 0),
])
def test_garbled_ramp_fails(codes, step):
    with pytest.raises(trim.TrimError):
        trim.ramp_boundary(codes, step, 512)
