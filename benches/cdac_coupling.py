#!/usr/bin/env python3
# Split DAC couplings from the extracted netlist

import os
import sys

from extracted import number, read_subcircuit

MSB_UNITS = {"B7": 8, "B6": 4, "B5": 2, "B4": 1, "BS": 1}
LSB_UNITS = {"B3": 8, "B2": 4, "B1": 2, "B0": 1}
GROUND = {"VSS", "0"}


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SystemExit("SIGNOFF_NETLIST is not set")
    print(f"reading {path}")

    # Sum the wiring capacitors by net pair and count the MIM devices. A
    # substrate that no tie joins to VSS is refused, not counted as ground.
    wiring = {}
    devices = {}
    for words in read_subcircuit(path, "cdac"):
        name = words[0].lower()
        if name == "rsubstrate" or "untied_substrate" in words:
            raise SystemExit(
                "the extracted substrate is the node untied_substrate, not VSS: "
                "the layout needs substrate ties on VSS before these couplings mean anything")
        if name.startswith("c"):
            pair = frozenset(words[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + number(words[3]) * 1e15
        elif name.startswith("x") and "cap_cmim" in words:
            pair = (words[1], words[2])
            devices[pair] = devices.get(pair, 0) + 1

    # Check that the units sit where the schematic puts them
    for bit, count in MSB_UNITS.items():
        found = devices.get(("TOP", bit), 0)
        print(f"{bit}: {found} units on TOP")
        if found != count:
            raise SystemExit(f"{bit} has {found} units on TOP, {count} expected")
    for bit, count in LSB_UNITS.items():
        found = devices.get(("TOPL", bit), 0)
        print(f"{bit}: {found} units on TOPL")
        if found != count:
            raise SystemExit(f"{bit} has {found} units on TOPL, {count} expected")
    if devices.get(("TOPL", "TOP"), 0) != 1:
        raise SystemExit("no bridge with its top plate on TOPL and its bottom plate on TOP")

    def between(a, b):
        return wiring.get(frozenset((a, b)), 0.0)

    def to_ground(net):
        return sum(between(net, other) for other in GROUND)

    # LSB plates to TOP
    for bit in LSB_UNITS:
        print(f"{bit} to TOP")
        print(f"lsb_to_top_ff = {between(bit, 'TOP'):.5f}")

    # MSB plates to TOP, per unit and beyond the mean share of each bit
    total = sum(between(bit, "TOP") for bit in MSB_UNITS)
    mean = total / sum(MSB_UNITS.values())
    per_unit = {bit: between(bit, "TOP") / count for bit, count in MSB_UNITS.items()}
    for bit, count in MSB_UNITS.items():
        print(f"{bit} to TOP")
        print(f"msb_to_top_ff = {between(bit, 'TOP'):.5f}")
        print(f"msb_per_unit_ff = {per_unit[bit]:.5f}")
        print(f"msb_excess_ff = {between(bit, 'TOP') - count * mean:.5f}")
    print(f"msb_spread_ff = {max(per_unit.values()) - min(per_unit.values()):.5f}")

    # Top-plate parasitics
    print(f"cx_ff = {between('TOP', 'TOPL'):.5f}")
    print(f"cpl_ff = {to_ground('TOPL'):.5f}")
    print(f"cpm_ff = {to_ground('TOP'):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"cdac_coupling: {error}", file=sys.stderr)
        sys.exit(1)
