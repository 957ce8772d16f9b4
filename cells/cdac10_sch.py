#!/usr/bin/env python3
# Trimmed split DAC schematic writer

import math
import pathlib

import cdac_sch

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
SYMBOL = {"cmim": "sg13g2_pr/cap_cmim.sym", "cpara": "sg13g2_pr/cap_cpara.sym"}
PORTS = [("iopin", "TOP"), ("iopin", "TOPL"), ("ipin", "B9"), ("ipin", "B8"), ("ipin", "B7"), ("ipin", "B6"),
         ("ipin", "B5"), ("ipin", "B4"), ("ipin", "B3"), ("ipin", "B2"), ("ipin", "B1"), ("ipin", "B0"),
         ("ipin", "BS"), ("iopin", "TB4"), ("iopin", "TB3"), ("iopin", "TB2"), ("iopin", "TB1"),
         ("iopin", "TB0"), ("iopin", "VSS")]

# MIM area and perimeter capacitance at tt, fF per um2 and per um
AREA_CAP = 1.5
EDGE_CAP = 0.04

UNIT = 10.0

# Bridge square side in um, sized with the wire estimates below and the TOPL top switch on TOPL
BRIDGE_SIDE = 10.41

# Units of each bit, top plate net first
GROUPS = [("TOP", "B9", 16), ("TOP", "B8", 8), ("TOP", "B7", 4), ("TOP", "B6", 2), ("TOP", "B5", 1), ("TOP", "BS", 1),
          ("TOPL", "B4", 16), ("TOPL", "B3", 8), ("TOPL", "B2", 4), ("TOPL", "B1", 2), ("TOPL", "B0", 1),
          ("TOPL", "VSS", 1)]

# Wire estimates in fF: plate and route loads of each bottom plate, and of each trim plate up to its switch
PLATE_LOADS = {"B9": 40, "B8": 20, "B7": 10, "B6": 5, "B5": 3, "BS": 3,
               "B4": 40, "B3": 20, "B2": 10, "B1": 5, "B0": 3}
TRIM_LOADS = {"TB0": 1.6, "TB1": 1.9, "TB2": 2.2, "TB3": 2.9, "TB4": 3.9}
TOP_LOAD = 30
TOPL_LOAD = 30
CROSS = 1.2
LSB_TO_TOP = 0.05


def capacitance(side):
    return AREA_CAP * side * side + 4 * EDGE_CAP * side


def square_side(value):
    # Side of the square MIM of a given capacitance, on a 0.01 um step
    return round((-4 * EDGE_CAP + math.sqrt(16 * EDGE_CAP ** 2 + 4 * AREA_CAP * value)) / (2 * AREA_CAP), 2)


# Trim bank of Cu/10 times 1, 2, 4, 8 and 16, each one square
TRIM_SIDES = [square_side(capacitance(UNIT) / 10 * 2 ** bit) for bit in range(5)]


class Sheet(cdac_sch.Sheet):
    def __init__(self, title):
        super().__init__(title, "cells/cdac10_sch.py", -900)

    def cmim(self, name, x, y, side, plus, minus):
        attrs = f"name={name} model=cap_cmim w={side}e-6 l={side}e-6 m=1 spiceprefix=X"
        self.lines.append(f"C {{{SYMBOL['cmim']}}} {x} {y} 0 0 {{{attrs}}}")
        self.label(plus, x, y - 30)
        self.label(minus, x, y + 30)

    def cpara(self, name, x, y, value, plus, minus, note):
        attrs = f"name={name} model=cparasitic C={value}f spiceprefix=X"
        self.lines.append(f"C {{{SYMBOL['cpara']}}} {x} {y} 0 0 {{{attrs}}}")
        self.label(plus, x, y - 30)
        self.label(minus, x, y + 30)
        self.text(note, x + 20, y + 40)

def cdac10(path):
    sheet = Sheet("cdac10")
    for kind, name in PORTS:
        sheet.port(kind, name, -400, -840 + 40 * sheet.pins)

    # unit arrays
    unit_ff = capacitance(UNIT)
    sheet.text(f"Cu {UNIT:g}u square, about {unit_ff:.0f} fF: the kit draws each MIM with a relative sigma of "
               "1% over the square root of its area in um2, which gives a DNL sigma of about 0.18 LSB at code 512 "
               "with 100 um2. Top plates (PLUS) on TOP or TOPL", -200, -120)
    count = 0
    for row, (top, bottom, units) in enumerate(GROUPS):
        label = "termination unit T" if bottom == "VSS" else f"{bottom}: {units} Cu on {top}"
        sheet.text(label, -200, 200 * row - 10)
        for index in range(units):
            count += 1
            sheet.cmim(f"C{count}", 100 * index, 200 * row, UNIT, top, bottom)

    # bridge
    x = 1900
    sheet.cmim("CB", x, 0, BRIDGE_SIDE, "TOPL", "TOP")
    sheet.text(f"bridge {BRIDGE_SIDE}u square (about {capacitance(BRIDGE_SIDE):.0f} fF), bottom plate on TOP. "
               "Sized so that trim code 16 gives the LSB array a weight of 1/32 at tt, "
               "(Cb + Cx) = (32 Cu + CpL + Ctrim) / 31, with the wire estimates below and the TOPL top switch "
               "on TOPL, from the weights that the trim bench measures with both top switches and the comparator. "
               "Each 0.01 um of side moves the 32-code boundaries by about 0.06 LSB", x + 100, -10)

    # trim bank
    for bit, side in enumerate(TRIM_SIDES):
        sheet.cmim(f"CT{bit}", x + 200 * bit, 300, side, "TOPL", f"TB{bit}")
    sides = ", ".join(f"{side}u" for side in TRIM_SIDES)
    sheet.text(f"trim bank CT0..CT4 of about Cu/10 times 1, 2, 4, 8, 16 ({sides} squares, above the kit's "
               "1.14 um MIM minimum). Each bottom plate goes to a trimswitch in the core. "
               "One step moves the boundary DNL by about 0.09 LSB", x, 380)

    # wire estimates
    sheet.cpara("CPM", x, 600, TOP_LOAD, "TOP", "VSS",
                "TOP routing over the 32 MSB-side units and the bridge's bottom plate, which sets the gain only")
    sheet.cpara("CPL", x + 800, 600, TOPL_LOAD, "TOPL", "VSS",
                "TOPL routing over the LSB side, the bridge and the trim bank, 0.94/Cu LSB per fF")
    sheet.cpara("CX", x, 800, CROSS, "TOPL", "TOP",
                "TOPL to TOP across a VSS line between the two groups, 29/Cu LSB per fF like the bridge")
    for index, net in enumerate(("B4", "B3", "B2", "B1", "B0")):
        sheet.cpara(f"CK{net}", x + 300 * index, 1000, LSB_TO_TOP, net, "TOP", f"{net} to TOP")
    sheet.text("B4..B0 plates and wires are kept off TOP: each fF from them to TOP is about 0.6 LSB, "
               "and the trim corrects only the bridge ratio. TB0..TB4 follow TOPL when their switch is off, "
               "so their routes keep off TOP as well", x, 1120)
    for index, (net, value) in enumerate(PLATE_LOADS.items()):
        sheet.cpara(f"CW{net}", x + 300 * index, 1300, value, net, "VSS", f"{net} plate")
    sheet.text("Metal5 bottom plates to substrate (about 2.1 fF a unit) and their routes to the switches", x, 1420)
    for index, (net, value) in enumerate(TRIM_LOADS.items()):
        sheet.cpara(f"CW{net}", x + 300 * index, 1600, value, net, "VSS", f"{net} plate")
    sheet.text("trim bottom plates and their routes to the trimswitch cells. An off trim capacitor sits in "
               "series with this load and the switch junction", x, 1720)

    sheet.text("No dummies while the cell is not drawn: the layout adds its own and the extraction "
               "replaces every wire estimate. Extraction also adds fringe between the plates of each unit, "
               "which scales every unit alike but not the bridge, so it moves the trim code until CB is resized "
               "from the extracted netlist", x, 1900)
    sheet.write(path)


if __name__ == "__main__":
    here = pathlib.Path(__file__).resolve().parent
    cdac10(here / "cdac10.sch")
