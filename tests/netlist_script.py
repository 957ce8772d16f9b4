#!/usr/bin/env python3
# Shared helpers of the tests of the scripts that read an extracted netlist

import os
import pathlib
import re
import subprocess
import sys


def run(script, arguments, netlist):
    # Run a script on a netlist given by SIGNOFF_NETLIST (none when netlist is None), and
    # return its exit status, its printed figures by name, and all it wrote
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    result = subprocess.run([sys.executable, str(script), *arguments], env=environment,
                            capture_output=True, text=True)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures, result.stderr + result.stdout


def variant(known, folder, old, new):
    # Write a copy of a known netlist with one text replaced
    text = pathlib.Path(known).read_text()
    if old not in text:
        raise AssertionError(f"{old!r} is not in the known netlist")
    path = pathlib.Path(folder) / "variant.spice"
    path.write_text(text.replace(old, new, 1))
    return path
