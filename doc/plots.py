#!/usr/bin/env python3
# Datasheet plots
# Writes doc/transfer_dnl.png, doc/spectrum.png, doc/startup.png and doc/CELL_layout.png from
# the model and startup benches of the last `signoff run signoff/huesar8.toml` and from the
# drawn blocks in build/layout.

import argparse
import os
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

DOC = ROOT / "doc"
RUNS = ROOT / "build" / "signoff" / "huesar8" / "spec"
LAYOUTS = ROOT / "build" / "layout"
CORNERS = ("tt", "ss_cold", "ff_hot")

SINE_CYCLES = 1945
SAMPLE_RATE = 200e3

# Layers of the layout pictures, bottom to top, with colour and stipple
MIM_LAYERS = {
    (1, 0): ("Activ", 0x707070, 0),
    (30, 0): ("Metal3", 0x1f4fd0, 0),
    (50, 0): ("Metal4", 0x10a040, 0),
    (67, 0): ("Metal5", 0xd09020, 1),
    (36, 0): ("MIM", 0xd03030, 5),
    (126, 0): ("TopMetal1", 0x6a2ca0, 9),
}
DEVICE_LAYERS = {
    (31, 0): ("NWell", 0xc0c0a0, 1),
    (1, 0): ("Activ", 0x40a040, 0),
    (5, 0): ("GatPoly", 0xd03030, 0),
    (128, 0): ("PolyRes", 0xf08080, 5),
    (8, 0): ("Metal1", 0x1f4fd0, 9),
    (10, 0): ("Metal2", 0xd09020, 9),
    (30, 0): ("Metal3", 0x6a2ca0, 9),
    (50, 0): ("Metal4", 0x10a0a0, 9),
}

# Drawn blocks, picture width in pixels and layers
BLOCKS = {
    "cdac": (900, MIM_LAYERS),
    "comparator": (600, DEVICE_LAYERS),
    "bias": (700, DEVICE_LAYERS),
    "bpswitch": (600, DEVICE_LAYERS),
    "topswitch": (500, DEVICE_LAYERS),
    "toplswitch": (500, DEVICE_LAYERS),
}


def need(path):
    if not path.exists():
        sys.exit(f"missing {path}; run signoff run signoff/huesar8.toml (or make layout) first")
    return path


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}, {os.path.getsize(path)} bytes")


def plot_transfer_dnl(runs, corner):
    from model import linearity

    codes = linearity.read_codes(need(runs / "model" / corner / "ramp_codes.txt"))
    dnl = linearity.ramp_dnl(codes).dnl
    print(f"ramp at {corner}: {codes.size} conversions")

    # Transition levels from the cumulative histogram, in LSB of the mean code width
    hits = np.bincount(codes, minlength=256)
    inner = hits[1:255]
    transitions = 1 + np.concatenate(([0.0], np.cumsum(inner))) / inner.mean()

    figure, (transfer, nonlinearity) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    levels = np.repeat(transitions, 2)[1:-1]
    steps = np.repeat(np.arange(1, 255), 2)
    transfer.plot(levels, steps, linewidth=0.8, label="model")
    transfer.plot([0, 256], [0, 256], linewidth=0.5, color="grey", label="ideal")
    transfer.set_ylabel("code")
    transfer.set_title(f"Transfer curve and DNL, model at {corner}, ramp of 64 hits a code")
    transfer.legend(loc="upper left")
    transfer.grid(True, linewidth=0.3)

    nonlinearity.bar(np.arange(1, 255), dnl, width=1.0)
    nonlinearity.axhline(0.5, color="red", linewidth=0.6)
    nonlinearity.axhline(-0.5, color="red", linewidth=0.6)
    nonlinearity.set_ylim(-0.6, 0.6)
    nonlinearity.set_xlabel("input (LSB)")
    nonlinearity.set_ylabel("DNL (LSB)")
    nonlinearity.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, "transfer_dnl.png")


def plot_spectrum(runs, corner):
    from model import linearity

    codes = linearity.read_codes(need(runs / "model" / corner / "sine_codes.txt"))
    sndr = linearity.sndr_db(codes, SINE_CYCLES)
    print(f"sine at {corner}: {codes.size} conversions, SNDR {sndr:.2f} dB")

    # Power spectrum in dB against a full-scale sine of 128 LSB amplitude
    samples = codes - codes.mean()
    spectrum = np.abs(np.fft.rfft(samples)) / (codes.size / 2)
    level = 20 * np.log10(np.maximum(spectrum, 1e-9) / 128.0)
    frequency = np.arange(level.size) * SAMPLE_RATE / codes.size / 1e3

    figure, axes = plt.subplots(figsize=(7, 3.8))
    axes.plot(frequency[1:], level[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_ylim(-120, 5)
    axes.set_title(f"Model at {corner}, 4096 samples of 94.97 kHz at -0.5 dBFS, SNDR {sndr:.1f} dB")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, "spectrum.png")


def plot_startup(runs):
    figure, axes = plt.subplots(figsize=(7, 3.8))
    for corner in CORNERS:
        data = np.loadtxt(need(runs / "startup" / corner / "startup_current.txt"))
        if data.ndim != 2 or data.shape[1] < 2:
            sys.exit(f"unreadable start-up data at {corner}")
        shown = data[:, 0] < 2.1e-6
        axes.plot(data[shown, 0] * 1e6 - 0.1, data[shown, 1] * 1e6, linewidth=0.8, label=corner)
        print(f"start-up at {corner}: {data.shape[0]} points")
    axes.set_xlim(-0.1, 2.0)
    axes.set_xlabel("time after EN rises (us)")
    axes.set_ylabel("mirrored reference current (uA)")
    axes.set_title("Reference start-up, extracted bias loaded by the extracted comparator")
    axes.legend()
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, "startup.png")


def plot_layout(cell):
    import klayout.lay as lay

    width, layers = BLOCKS[cell]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(str(need(LAYOUTS / f"{cell}.gds")), True)
    view.max_hier()

    # Draw only the chosen layers, each with its own colour
    view.clear_layers()
    layout = view.cellview(index).layout()
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        key = (info.layer, info.datatype)
        if key not in layers:
            continue
        name, colour, stipple = layers[key]
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)

    # Keep the picture's aspect that of the cell
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    height = max(200, round(width * box.height() / box.width()) + 20)
    path = DOC / f"{cell}_layout.png"
    view.save_image(str(path), width, height)
    print(f"wrote {path}, {os.path.getsize(path)} bytes")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--corner", default="tt", choices=CORNERS, help="corner of the model plots")
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS, help="spec folder of a signoff run")
    parser.add_argument("--only", choices=("model", "startup", "layout"), help="one group of plots")
    args = parser.parse_args()

    if args.only in (None, "model"):
        plot_transfer_dnl(args.runs, args.corner)
        plot_spectrum(args.runs, args.corner)
    if args.only in (None, "startup"):
        plot_startup(args.runs)
    if args.only in (None, "layout"):
        for cell in BLOCKS:
            plot_layout(cell)


if __name__ == "__main__":
    main()
