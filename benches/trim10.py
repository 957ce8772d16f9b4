#!/usr/bin/env python3
# Bridge trim bench of huesar10

import math
import os
import pathlib
import re
import sys

# Import the project's packages by the project's root, so benches/model.py cannot shadow model/
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[0] = str(ROOT)
from benches import cdac10_weights  # noqa: E402
from benches.spice_run import (SUPPLIES, BenchError, environment, finish_spice, need,  # noqa: E402
                               start_spice, stop_spice)
from model import trim  # noqa: E402

BITS = 10
LEVELS = [0.45, 0.05, 0.85, 0.25, 0.65]
TRIM_FILE = ROOT / "spice/huesar10_trim.spice"

# Weight steps start once the hold-level pump has settled
WEIGHTS_START = 2000

# Conversions start at 2 us and take 5 us; each sample is taken at F1, 625 ns into its conversion
FIRST_START = 2e-6
PERIOD = 5e-6
SAMPLE_DELAY = 625e-9

# Ramp across the 511 to 512 boundary at ff_hot, BOUNDARY_STEP of an LSB a conversion, from the ideal
# boundary less 1 LSB to it plus 2.6 LSB, because the transitions lie about 1 LSB above the ideal ones
# there. The ramp runs as RAMP_DECKS decks side by side, each from its own enable.
BOUNDARY = 512
BOUNDARY_STEP = 0.2
BOUNDARY_SPAN = (-1.0, 2.6)
RAMP_DECKS = 3

# The top switches, their hold-level pump, the bias and the comparator on the cdac10 of the weights deck.
# SMPT stays low, so both plates float on the switches; CLKC stays low, so the comparator rests in reset.
SWITCH_LOADS = [
    "VDDA vdda 0 {vdd}",
    "VCLK clk_src 0 PULSE(0 {vdd} 333.333n 1n 1n 207.333n 416.667n)",
    "RCLK clk_src clk 50",
    "VEN en 0 {vdd}",
    "VSMPT smpt 0 0",
    "VCLKC clkc 0 0",
    "XVNEG vdda 0 clk en vneg vneg",
    "XTOPM vdda 0 vneg top vcm smpt topswitch10",
    "XTOPL vdda 0 vneg topl vcm smpt topswitch10",
    "XBIAS vdda 0 en vbn bias",
    "XCOMP vdda 0 vcm top clkc vbn comp comparator",
]


def held_code():
    # Read the code that every huesar10 testbench drives, as the chip's fuses would
    text = TRIM_FILE.read_text()
    match = re.search(r"^\.param trim_code = (\d+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"no trim_code in {TRIM_FILE}")
    code = int(match.group(1))
    if not 0 <= code < cdac10_weights.CODES:
        raise BenchError(f"trim code {code} in {TRIM_FILE} lies outside 0 to {cdac10_weights.CODES - 1}")
    return code


def start_weights(folder, name, loads, start):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    lines = cdac10_weights.deck(header, netlist, loads, start)
    return start_spice(folder, name, [line for line in lines if line != ".end"])


def finish_weights(run, start):
    finish_spice(run)
    log = run[3]
    try:
        return cdac10_weights.parse(log.read_text(errors="replace"), start)
    except cdac10_weights.WeightError as error:
        raise BenchError(f"{log.name}: {error}") from None


def converter_lines(title, code, vin_points, conversions):
    # Whole converter from EN at 1.1687 us, conversions every 5 us from 2 us, each read 0.3 us after DONE
    stop = FIRST_START + conversions * PERIOD + 0.5e-6
    bits = [(code >> bit) & 1 for bit in range(5)]
    pwl = " ".join(f"{time * 1e6:.6f}u {level:.6f}" for time, level in vin_points)
    lines = [title,
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'spice/huesar10_dac.spice'}",
             f".include {ROOT / 'spice/huesar10_core.spice'}",
             f".include {ROOT / 'spice/huesar10.spice'}",
             f".model sar_logic10_model d_cosim(simulation=\"{ROOT / 'build/cosim10/sar_logic10_cosim.so'}\" delay=1n)",
             *SUPPLIES,
             "VCLK clk_src 0 PULSE(0 {vddd} 333.333n 1n 1n 207.333n 416.667n)",
             "RCLK clk_src clk 50",
             "VEN en_src 0 PWL(0 0 1.1687u 0 1.1697u {vddd})",
             "REN en_src en 50",
             *[f"VTRIM{bit} trim{bit}_src 0 {{{bits[bit]}*vddd}}" for bit in range(5)],
             *[f"RTRIM{bit} trim{bit}_src trim{bit} 50" for bit in range(5)],
             f"VINSRC vin_src 0 PWL({pwl})",
             "RIN vin_src vin 1k",
             "XDUT vdda vddd 0 vin vref vcm clk en trim4 trim3 trim2 trim1 trim0",
             "+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done huesar10",
             ".control",
             "set num_threads=1",
             "save vddd dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0",
             f"tran 2n {stop * 1e9:.0f}n 0 2n uic",
             "let tend = time[length(time) - 1]",
             "echo \"result tend $&tend\"",
             "let half = v(vddd)[0] / 2",
             "let code = (v(dout9) gt half) * 512 + (v(dout8) gt half) * 256 + (v(dout7) gt half) * 128",
             "+ + (v(dout6) gt half) * 64 + (v(dout5) gt half) * 32 + (v(dout4) gt half) * 16",
             "+ + (v(dout3) gt half) * 8 + (v(dout2) gt half) * 4 + (v(dout1) gt half) * 2 + (v(dout0) gt half)"]
    for index in range(conversions):
        read = FIRST_START + (index + 1) * PERIOD + 0.3e-6
        lines += ["let result = -1",
                  f"meas tran result find code at={read * 1e9:.0f}n > /dev/null",
                  f"echo \"result code_{index} $&result\""]
    lines.append(".endc")
    return lines, stop


def finish_converter(run, stop, conversions):
    results = finish_spice(run)
    name = run[2].name
    tend, = need(results, name, "tend")
    if tend < stop * 0.999:
        raise BenchError(f"{name}: the transient stopped at {tend} s")
    codes = need(results, name, *[f"code_{index}" for index in range(conversions)])
    if any(code < 0 or code != int(code) for code in codes):
        raise BenchError(f"{name}: no output word at some read time: {codes}")
    return [int(code) for code in codes]


def levels_run(folder, code):
    # The five levels, each applied 3 us into the conversion before it, as in the convert testbench
    points = [(0, LEVELS[0])]
    for index in range(1, len(LEVELS)):
        change = FIRST_START + (index - 1) * PERIOD + 3e-6
        points += [(change, LEVELS[index - 1]), (change + 1e-9, LEVELS[index])]
    lines, stop = converter_lines("huesar10 trimmed conversion of five levels", code, points, len(LEVELS))
    return start_spice(folder, "levels", lines), stop


def ramp_levels(vref):
    lsb = vref / 2 ** BITS
    low, high = BOUNDARY_SPAN
    count = round((high - low) / BOUNDARY_STEP) + 1
    return [(BOUNDARY + low + index * BOUNDARY_STEP) * lsb for index in range(count)]


def ramp_runs(folder, code, vref, started):
    # Split the ramp's levels over several decks; in each, VIN rises linearly through every sampling instant
    levels = ramp_levels(vref)
    size = -(-len(levels) // RAMP_DECKS)
    runs = []
    for index in range(0, len(levels), size):
        chunk = levels[index:index + size]
        first = FIRST_START + SAMPLE_DELAY
        last = first + (len(chunk) - 1) * PERIOD
        points = [(0, chunk[0]), (first, chunk[0]), (last, chunk[-1])]
        title = f"huesar10 ramp across the 511 to 512 boundary, part {index // size + 1}"
        lines, stop = converter_lines(title, code, points, len(chunk))
        run = start_spice(folder, f"ramp{index // size + 1}", lines)
        started.append(run)
        runs.append((run, stop, len(chunk)))
    return runs


def report_linearity(label, result):
    print(f"{label}: largest DNL {result.largest:+.4f} LSB at code {result.largest_code}, "
          f"smallest {result.smallest:+.4f} LSB at code {result.smallest_code}")


def mismatch_sample(folder, seed):
    # cdac10 alone with this sample's MIM draw, searched as a production tester would at tt
    print(f"mismatch sample {seed}: cdac10 weights alone for every trim code")
    run = start_weights(folder, "weights", (), 0)
    bit_weights, sampling = finish_weights(run, 0)
    choice = trim.search(bit_weights, sampling, cdac10_weights.SAMPLED)
    report_linearity(f"code {choice.code}", choice.linearity)
    print(f"mismatch_code = {choice.code}")
    print(f"mismatch_dnl_lsb = {choice.linearity.largest:.4f}")
    print(f"mismatch_dnl_lsb = {choice.linearity.smallest:.4f}")


def nominal(folder, corner, vref):
    code = held_code()
    print(f"trim bench at {corner}: code {code} is held from tt")

    # Start the transistor runs beside the weights, because they take longest
    runs = []
    try:
        levels = levels_run(folder, code)
        runs.append(levels[0])
        ramps = ramp_runs(folder, code, vref, runs) if corner == "ff_hot" else []
        weights = start_weights(folder, "weights", SWITCH_LOADS, WEIGHTS_START)
        runs.append(weights)
        bit_weights, sampling = finish_weights(weights, WEIGHTS_START)
        level_codes = finish_converter(levels[0], levels[1], len(LEVELS))
        ramp_codes = []
        for ramp in ramps:
            ramp_codes += finish_converter(*ramp)
    except BaseException:
        for run in runs:
            if run[0].poll() is None:
                stop_spice(run)
        raise

    # Search every code from the weights; the search decides the code at tt alone
    choice = trim.search(bit_weights, sampling, cdac10_weights.SAMPLED)
    print("worst DNL of each trim code: " + " ".join(f"{value:.3f}" for value in choice.worst))
    report_linearity(f"best code here {choice.code}", choice.linearity)
    if corner == "tt":
        print(f"trim_code = {choice.code}")
        print(f"trim_margin = {choice.margin}")
        print(f"trim_held = {code - choice.code}")

    # Judge the held code from the weights at this corner
    held = trim.linearity(bit_weights[code], trim.input_weight(bit_weights[code], sampling[code],
                                                                cdac10_weights.SAMPLED))
    report_linearity(f"held code {code}", held)
    print(f"trimmed_dnl_lsb = {held.largest:.4f}")
    print(f"trimmed_dnl_lsb = {held.smallest:.4f}")

    # Report the five levels converted with the held code
    # Round before the floor, because 0.45 V lies exactly on the 511 to 512 transition
    ideal = [math.floor(round(level * 2 ** BITS / vref, 9)) for level in LEVELS]
    for level, word, target in zip(LEVELS, level_codes, ideal):
        print(f"VIN {level} V: code {word}, ideal {target}")
        print(f"trimmed_err_lsb = {word - target}")

    # Judge the boundary from the ramp at ff_hot
    if ramp_codes:
        print("ramp codes " + " ".join(str(word) for word in ramp_codes))
        for word, dnl in trim.ramp_boundary(ramp_codes, BOUNDARY_STEP, BOUNDARY):
            print(f"code {word}: DNL {dnl:+.3f} LSB from the ramp, to {BOUNDARY_STEP} LSB")
            print(f"boundary_dnl_lsb = {dnl:.4f}")


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vref = float(environment("SIGNOFF_VREF"))
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed:
        mismatch_sample(folder, seed)
    else:
        nominal(folder, corner, vref)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError) as error:
        print(f"trim bench failed: {error}")
        sys.exit(1)
