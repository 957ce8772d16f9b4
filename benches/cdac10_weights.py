# cdac10 weights for every trim code

import math
import re

import numpy as np

PLATES = ["b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bs"]
UNITS = {"b9": 16, "b8": 8, "b7": 4, "b6": 2, "b5": 1, "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "bs": 1}
SAMPLED = 5
TRIM_BITS = 5
CODES = 2 ** TRIM_BITS

# Times in ns: each trim code settles, then every plate is held up and then down for HOLD each
SETTLE = 40
HOLD = 30
EDGE = 1
SLOT = SETTLE + 2 * HOLD * len(PLATES)
STOP = CODES * SLOT + SETTLE

# Read each edge 12 ns after it, less the drift of the 14 ns quiet window before it
READ = 12
QUIET = 14
GUARD = 2

# A 16-unit plate steps by 50 mV and moves its top plate by about 24 mV
STEP_SIXTEEN = 0.05

# 25 fF on TOPL stands for the TOPL top switch where a caller places no switch cell
TOPL_SWITCH_STAND_IN = ("CTOPLSWITCH topl 0 25f",)


class WeightError(ValueError):
    pass


def step_volts(plate):
    return STEP_SIXTEEN * 16 / UNITS[plate]


def rise_time(code, plate, start=0):
    return start + code * SLOT + SETTLE + 2 * HOLD * PLATES.index(plate)


def pwl(name, node, points):
    # Write a PWL source over continuation lines of eight points each
    pairs = [f"{time}n {value}" for time, value in points]
    lines = [f"{name} {node} 0 PWL(" + " ".join(pairs[:8])]
    for start in range(8, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines[-1] += ")"
    return lines


def plate_source(plate, start=0):
    level = f"{step_volts(plate):.6g}"
    points = [(0, 0)]
    for code in range(CODES):
        rise = rise_time(code, plate, start)
        points += [(rise, 0), (rise + EDGE, level), (rise + HOLD, level), (rise + HOLD + EDGE, 0)]
    return pwl(f"V{plate}", plate, points)


def trim_source(bit, start=0):
    # Change the bit at the start of each code slot, SETTLE before the first plate steps
    points = [(0, 0)]
    for code in range(1, CODES):
        old = "{vdd}" if (code - 1) >> bit & 1 else 0
        new = "{vdd}" if code >> bit & 1 else 0
        if old != new:
            slot = start + code * SLOT
            points += [(slot, old), (slot + EDGE, new)]
    return pwl(f"VTRIM{bit}", f"trim{bit}", points)


def edge_step(edge):
    # TOP step at an edge, less the drift of the quiet window before it, indices in ns
    before = edge - GUARD
    early = before - QUIET
    after = edge + READ
    return f"(v(top)[{after}] - v(top)[{before}] - (v(top)[{before}] - v(top)[{early}]) * {READ + GUARD}/{QUIET})"


def deck(header, netlist, loads=(), start=0):
    # start (ns) delays every step, for loads that need time to settle first
    stop = start + STOP
    lines = ["cdac10 weights for every trim code",
             f".include {header}",
             f".include {netlist}",
             ".option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9",
             "",
             "* top plates biased at VCM through 1 TOhm, so the operating point exists and no switch charge enters",
             "Vcm vcm 0 {vcm}",
             "Rtop top vcm 1e12",
             "Rtopl topl vcm 1e12",
             ""]
    for plate in PLATES:
        lines += plate_source(plate, start)
    for bit in range(TRIM_BITS):
        lines += trim_source(bit, start)
    lines += ["",
              "Xdac top topl b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bs tb4 tb3 tb2 tb1 tb0 0 cdac10",
              *[f"Xtrim{bit} tb{bit} trim{bit} 0 trimswitch" for bit in range(TRIM_BITS)],
              *loads,
              "",
              ".control",
              "set num_threads=1",
              "save v(top)",
              "echo \"stepping every plate at each of the 32 trim codes\"",
              f"tran 1n {stop}n 0 4n",
              "let tend = time[length(time) - 1]",
              "echo \"result tend $&tend\"",
              "linearize v(top)"]

    # Average the up and down edges of every plate at every trim code. echo prints six significant
    # digits, which leaves up to about 0.002 LSB of error in a DNL computed from these weights.
    for code in range(CODES):
        for plate in PLATES:
            rise = rise_time(code, plate, start)
            up = edge_step(rise)
            down = edge_step(rise + HOLD)
            lines += [f"let weight = ({up} - {down}) / {2 * step_volts(plate):.6g}",
                      f"echo \"result w_{plate}_t{code} $&weight\""]
    lines += [".endc", ".end"]
    return lines


def parse(text, start=0):
    # Weights per trim code from the printed results: bit weights B9..B0 in rows, and BS
    results = {}
    for name, value in re.findall(r"^result (\w+) (\S+)\s*$", text, re.MULTILINE):
        try:
            number = float(value)
        except ValueError:
            raise WeightError(f"{name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise WeightError(f"{name} is {value}")
        results[name] = number
    if "tend" not in results:
        raise WeightError("the deck printed no end time")
    stop = (start + STOP) * 1e-9
    if results["tend"] < stop * 0.999:
        raise WeightError(f"the transient stopped at {results['tend']} s of {stop} s")
    names = [f"w_{plate}_t{code}" for code in range(CODES) for plate in PLATES]
    missing = [name for name in names if name not in results]
    if missing:
        raise WeightError(f"{len(missing)} weights missing, the first {missing[0]}")
    table = np.array([results[name] for name in names]).reshape(CODES, len(PLATES))
    if not np.all(table > 0):
        raise WeightError("a weight is not positive")
    return table[:, :-1], table[:, -1]
