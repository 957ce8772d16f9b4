#!/usr/bin/env python3
# Extracted netlist reading

import re

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    value = float(match.group(1))
    unit = match.group(2).lower()
    if unit.startswith("meg"):
        return value * 1e6
    return value * SUFFIX.get(unit[:1], 1.0) if unit else value


def read_subcircuit(path, cell):
    # Return the element lines of one subcircuit as lists of words, comments left out
    lines = []
    inside = False
    with open(path) as netlist:
        for raw in netlist:
            words = raw.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and words[1] == cell:
                inside = True
            elif keyword == ".ends" and inside:
                return lines
            elif inside:
                lines.append(words)
    raise ValueError(f"no {cell} subcircuit in {path}")
