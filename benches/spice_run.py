#!/usr/bin/env python3
# ngspice runs of the command benches

import math
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# Supplies and references of the converter testbenches, through their source resistances
SUPPLIES = [
    "VDDA vdda 0 {vdd}",
    "VDDD vddd 0 {vddd}",
    "VREFSRC vref_src 0 {vref}",
    "RREF vref_src vref 100",
    "VCMSRC vcm_src 0 {vcm}",
    "RCM vcm_src vcm 100",
]


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def deck_head(title, extra=(), stdcells=True):
    lines = [title,
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}"]
    if stdcells:
        lines.append(f".include {STDCELLS}")
    return lines + [f".include {ROOT / name}" for name in extra]


def start_spice(folder, name, lines):
    # Start one deck in the background; finish_spice collects what it printed as "result NAME VALUE"
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n.end\n")
    print(f"running ngspice on {deck.name}", flush=True)
    output = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    return process, output, deck, log


def finish_spice(run):
    process, output, deck, log = run
    status = process.wait()
    output.close()
    text = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {status}), see {log}")
    for pattern in (r"^[ \t]*error", r"timestep too small", r"simulation\(s\) aborted"):
        match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if match:
            line = text[match.start():].splitlines()[0]
            raise BenchError(f"ngspice reported '{line.strip()}' in {log}")
    results = {}
    for key, value in re.findall(r"^result (\w+) (\S+)$", text, re.MULTILINE):
        try:
            results[key] = float(value)
        except ValueError:
            raise BenchError(f"{deck.name}: {key} is not a number: {value}") from None
        if not math.isfinite(results[key]):
            raise BenchError(f"{deck.name}: {key} is {value}")
    return results


def stop_spice(run):
    process, output = run[:2]
    process.kill()
    process.wait()
    output.close()


def run_spice(folder, name, lines):
    return finish_spice(start_spice(folder, name, lines))


def need(results, deck, *keys):
    missing = [key for key in keys if key not in results]
    if missing:
        raise BenchError(f"{deck} gave no {', '.join(missing)}")
    return [results[key] for key in keys]
