#!/usr/bin/env python3
# Extracted wiring loads of the drawn blocks

import os
import sys

from extracted import number, read_subcircuit

# Nets whose wiring each block's budget limits
NETS = {
    "comparator": ["PREN", "PREP", "INN"],
    "bias": ["VBN"],
    "bpswitch": ["BOT"],
    "topswitch": ["TOP"],
    "toplswitch": ["TOPL"],
}


def wiring(lines):
    # Sum the extracted capacitors on each net, whatever lies on their other end. Net names are
    # compared in upper case, because the extraction writes inner nets in lower case.
    loads = {}
    nets = set()
    for words in lines:
        words = [words[0]] + [word if "=" in word else word.upper() for word in words[1:]]
        name = words[0].lower()
        if name == "rsubstrate" or "UNTIED_SUBSTRATE" in words:
            raise ValueError("the extracted substrate is the node untied_substrate, not VSS: "
                             "the layout needs substrate ties on VSS")
        if name.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"capacitor without a value: {' '.join(words)}")
            value = number(words[3]) * 1e15
            for net in set(words[1:3]):
                loads[net] = loads.get(net, 0.0) + value
        nets.update(word for word in words[1:] if "=" not in word)
    return loads, nets


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in NETS:
        raise ValueError(f"usage: wiring.py {{{'|'.join(NETS)}}}")
    cell = sys.argv[1]
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise ValueError("SIGNOFF_NETLIST is not set")
    print(f"reading {cell} from {path}")

    loads, nets = wiring(read_subcircuit(path, cell))
    for net in NETS[cell]:
        if net not in nets:
            raise ValueError(f"{net} is not a net of the extracted {cell}")
        print(f"{net.lower()}_ff = {loads.get(net, 0.0):.4f}")

    # Imbalance of the preamplifier outputs
    if cell == "comparator":
        print(f"pre_imbalance_ff = {loads.get('PREN', 0.0) - loads.get('PREP', 0.0):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        sys.exit(1)
