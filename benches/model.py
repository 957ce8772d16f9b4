#!/usr/bin/env python3
# Real-number model bench

import pathlib
import re
import subprocess
import sys

# Import the project's model package in place of this script, which has the same name
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[0] = str(ROOT)
from benches.spice_run import (SUPPLIES, BenchError, deck_head, environment, finish_spice, need,  # noqa: E402
                               run_spice, start_spice, stop_spice)
from model import linearity  # noqa: E402

LEVELS = [0.45, 0.05, 0.85, 0.25, 0.65]
TRACK_LEVELS = [0.0, 0.225, 0.45, 0.675, 0.9]
BITS = [7, 6, 5, 4, 3, 2, 1, 0]
SEED = 1
HITS = 64
OVERDRIVE = 2
SAMPLES = 4096
CYCLES = 1945
BACKOFF_DB = 0.5
OFFSET_WINDOW = 0.00625
OFFSET_STEPS = 8


def weights(folder, vref):
    # Step each plate up and back down, sized to move TOP by about 25 mV like the five sampling plates at VREF/32.
    # TOP must stay near VCM, where it is at every decision, because the comparator input and the top
    # switches load it with a capacitance that changes with its voltage and settles through the preamplifier.
    plates = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bs"]
    groups = [(str(bit), [f"b{bit}"], 2.0 ** -max(0, bit - 3)) for bit in BITS] + [("in", ["b7", "b6", "b5", "b4", "bs"], 1 / 32)]
    rises = {label: 1000 + 400 * index for index, (label, _, _) in enumerate(groups)}
    sources = []
    for plate in plates:
        points = ["0 0"]
        for label, members, share in groups:
            if plate in members:
                rise = rises[label]
                level = f"{{{share}*vref}}"
                points.append(f"{rise}n 0 {rise + 1}n {level} {rise + 150}n {level} {rise + 151}n 0")
        sources.append(f"V{plate} {plate} 0 PWL({' '.join(points)})")
    stop = rises[groups[-1][0]] + 300

    lines = deck_head("huesar8 model bit weights") + [
        "VDDA vdda 0 {vdd}",
        "VCMSRC vcm_src 0 {vcm}",
        "RCM vcm_src vcm 100",
        "VEN en 0 {vdd}",
        "* top plates at VCM until 600 ns, then floating; comparator in reset on TOP as in the core",
        "VSMPT smpt 0 PWL(0 {vdd} 600n {vdd} 601n 0)",
        "VCLKC clkc 0 0",
        *sources,
        "XDAC top topl b7 b6 b5 b4 b3 b2 b1 b0 bs 0 cdac",
        "XTOPM vdda 0 top vcm smpt topswitch",
        "XTOPL vdda 0 topl vcm smpt toplswitch",
        "XBIAS vdda 0 en vbn bias",
        "XCOMP vdda 0 vcm top clkc vbn comp comparator",
        ".control",
        "set num_threads=1",
        "save v(top) v(vbn)",
        f"tran 0.5n {stop}n 0 0.5n",
        "let vbn_end = v(vbn)[length(time) - 1]",
        "echo \"result vbn $&vbn_end\"",
        "let tend = time[length(time) - 1]",
        "echo \"result tend $&tend\"",
        "linearize v(top)",
    ]

    # Read each edge 100 ns after it, less the drift of the 40 ns before it
    wait = 100
    for label, _, share in groups:
        for edge, name in ((rises[label] * 2, "up"), ((rises[label] + 150) * 2, "down")):
            lines += [
                f"let before = v(top)[{edge - 4}]",
                f"let drift = (before - v(top)[{edge - 84}]) * {2 * wait + 4} / 80",
                f"let step = v(top)[{edge + 2 * wait}] - before - drift",
                f"let weight = 256 * step / ({share} * {vref})",
                f"echo \"result w_{label}_{name} $&weight\"",
            ]
    lines.append(".endc")

    results = run_spice(folder, "weights", lines)
    need(results, "weights", "tend", "vbn")
    print(f"VBN {results['vbn']:.3f} V at the end of the weight steps")
    if results["tend"] < stop * 1e-9 * 0.999:
        raise BenchError(f"weights: the transient stopped at {results['tend']} s")
    found = {}
    for label, _, _ in groups:
        up, down = need(results, "weights", f"w_{label}_up", f"w_{label}_down")
        found["w_in" if label == "in" else f"w{label}"] = (up - down) / 2
    return found


def tracking(folder, vcm):
    # Ramp of 0.4 V/us from -0.05 V through 1 kOhm into the sampling network, tracking from the start
    start = 500e-9
    slope = 0.4e6
    stop = start + 1.0 / slope
    step = 0.5e-9
    lines = deck_head("huesar8 model tracking delay") + [
        "VDDA vdda 0 {vdd}",
        "VREFSRC vref_src 0 {vref}",
        "RREF vref_src vref 100",
        "VCMSRC vcm_src 0 {vcm}",
        "RCM vcm_src vcm 100",
        f"VINSRC vin_src 0 PWL(0 -0.05 {start * 1e9:.0f}n -0.05 {stop * 1e9:.0f}n 0.95)",
        "RIN vin_src vin 1k",
        "VSMP smp 0 {vddd}",
        "VSMPT smpt 0 {vddd}",
        "XSW7 vdda 0 vin vref b7 smp 0 bpswitch",
        "XSW6 vdda 0 vin vref b6 smp 0 bpswitch",
        "XSW5 vdda 0 vin vref b5 smp 0 bpswitch",
        "XSW4 vdda 0 vin vref b4 smp 0 bpswitch",
        "XSWS vdda 0 vin vref bs smp 0 bpswitch",
        "XSW3 vdda 0 vin vref b3 0 0 bpswitch",
        "XSW2 vdda 0 vin vref b2 0 0 bpswitch",
        "XSW1 vdda 0 vin vref b1 0 0 bpswitch",
        "XSW0 vdda 0 vin vref b0 0 0 bpswitch",
        "XDAC top topl b7 b6 b5 b4 b3 b2 b1 b0 bs 0 cdac",
        "XTOPM vdda 0 top vcm smpt topswitch",
        "XTOPL vdda 0 topl vcm smpt toplswitch",
        ".control",
        "set num_threads=1",
        "save v(top) v(vin_src) v(b7) v(b6) v(b5) v(b4) v(bs)",
        f"tran 0.5n {stop * 1e9 + 10:.0f}n 0 4n",
        "let tend = time[length(time) - 1]",
        "echo \"result tend $&tend\"",
        "linearize v(top) v(vin_src) v(b7) v(b6) v(b5) v(b4) v(bs)",
        f"let held = (8*v(b7) + 4*v(b6) + 2*v(b5) + v(b4) + v(bs))/16 - v(top) + {vcm}",
        f"let lag = (v(vin_src) - held) / {slope}",
    ]
    for index, level in enumerate(TRACK_LEVELS):
        sample = round((start + (level + 0.05) / slope) / step)
        lines += [f"let delay = lag[{sample}]", f"echo \"result tau_{index} $&delay\""]
    lines.append(".endc")

    results = run_spice(folder, "tracking", lines)
    need(results, "tracking", "tend")
    if results["tend"] < stop * 0.999:
        raise BenchError(f"tracking: the transient stopped at {results['tend']} s")
    return list(zip(TRACK_LEVELS, need(results, "tracking", *[f"tau_{i}" for i in range(len(TRACK_LEVELS))])))


def offset(folder, vcm):
    # Bisect VIN on the MSB decision of the core, as the offset testbench does
    lines = deck_head("huesar8 model offset", ["spice/huesar8_core.spice"]) + [
        f".param vinlevel={vcm}",
        *SUPPLIES,
        "VINSRC vin_src 0 {vinlevel}",
        "RIN vin_src vin 1k",
        "VCLK clk_src 0 PULSE(0 {vddd} 0.5u 1n 1n 249n 500n)",
        "RCLK clk_src clk 50",
        "VEN en_src 0 {vddd}",
        "REN en_src en 50",
        "VSMPT smpt_l 0 PWL(0 {vddd} 1.25u {vddd} 1.251u 0)",
        "VSMP smp_l 0 PWL(0 {vddd} 1.5u {vddd} 1.501u 0)",
        "VDEC dec_l 0 PWL(0 0 1.5u 0 1.501u {vddd})",
        "VD7 d7_l 0 PWL(0 0 1.5u 0 1.501u {vddd})",
        "XBSMPT smpt smpt_l vddd 0 sg13g2_buf_2",
        "XBSMP smp smp_l vddd 0 sg13g2_buf_2",
        "XBDEC dec dec_l vddd 0 sg13g2_buf_2",
        "XBD7 d7 d7_l vddd 0 sg13g2_buf_2",
        *[f"XBD{bit} d{bit} 0 vddd 0 sg13g2_buf_2" for bit in range(7)],
        "XCORE vdda 0 vin vref vcm en clk dec smp smpt d7 d6 d5 d4 d3 d2 d1 d0 comp huesar8_core",
        "XBCOMP compb comp vddd 0 sg13g2_buf_2",
        # A 1 TOhm shunt on every node gets each bisection step through the R2 edge, where a
        # step stopped with the time step too small on VREF. It leaks 0.45 pA from a node at VCM.
        ".option rshunt=1e12",
        ".control",
        "set num_threads=1",
        "save comp vddd",
        f"let low = {vcm - OFFSET_WINDOW}",
        f"let high = {vcm + OFFSET_WINDOW}",
        "let step = 0",
        f"while step < {OFFSET_STEPS}",
        "  let middle = (low + high) / 2",
        "  alterparam vinlevel = $&middle",
        "  reset",
        "  tran 2n 2u 0 2n uic",
        "  let decision = -1",
        "  meas tran decision find v(comp) at=1.99u > /dev/null",
        "  if decision < 0",
        "    echo \"no decision at step $&step\"",
        "    quit 1",
        "  end",
        "  if decision > v(vddd)[0] / 2",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  echo \"step $&step: VIN $&middle V, decision $&decision V\"",
        "  let step = step + 1",
        "end",
        "let transition = (low + high) / 2",
        "echo \"result transition $&transition\"",
        ".endc",
    ]
    results = run_spice(folder, "offset", lines)
    transition, = need(results, "offset", "transition")
    resolution = 2 * OFFSET_WINDOW / 2 ** OFFSET_STEPS
    if abs(transition - vcm) > OFFSET_WINDOW - 2 * resolution:
        raise BenchError(f"offset: the MSB transition {transition} V lies at the edge of the search window")
    return transition


def noise(folder):
    # Input-referred noise of a comparator copy held at the start of a decision, as the comparator testbench takes it
    lines = deck_head("huesar8 model comparator noise") + [
        "Vlogic vlogic 0 {vdd}",
        "Ven en 0 {vdd}",
        "Xbias vlogic 0 en vbn bias",
        "Vinp inpsrc 0 dc {vcm}",
        "Rinp inpsrc inp 100 noisy=0",
        "Vinn innsrc 0 dc {vcm} ac 1",
        "Rinn innsrc inn 1k noisy=0",
        "Cinn inn 0 0.85p",
        "Xnoise vlogic 0 inp inn vlogic vbn noiseout comparator",
        "Rholdn vlogic xnoise.dn 1k noisy=0",
        "Rholdp vlogic xnoise.dp 1k noisy=0",
        ".control",
        "set num_threads=1",
        "save all",
        "ac lin 1 1k 1k",
        "let latch_gain = mag(v(xnoise.dn) - v(xnoise.dp))",
        "set latch_gain_value = $&latch_gain",
        "echo \"result latch_gain $&latch_gain\"",
        "noise v(xnoise.dn, xnoise.dp) vinn dec 20 1k 1G",
        "let noise_v = onoise_total/$latch_gain_value",
        "echo \"result noise_v $&noise_v\"",
        ".endc",
    ]
    results = run_spice(folder, "noise", lines)
    gain, value = need(results, "noise", "latch_gain", "noise_v")
    if not gain > 0 or not value > 0:
        raise BenchError(f"noise: latch gain {gain} and noise {value} V must both be positive")
    return value


def start_converter(folder):
    # Whole converter on the convert testbench's stimulus: a start-up conversion of 0.25 V, then the five levels
    lines = deck_head("huesar8 model converter", ["spice/huesar8_core.spice", "spice/huesar8.spice"]) + [
        f".model sar_logic_model d_cosim(simulation=\"{ROOT / 'build/cosim/sar_logic_cosim.so'}\" delay=1n)",
        *SUPPLIES,
        "VCLK clk_src 0 PULSE(0 {vddd} 0.5u 1n 1n 249n 500n)",
        "RCLK clk_src clk 50",
        "VEN en_src 0 PWL(0 0 1.002u 0 1.003u {vddd})",
        "REN en_src en 50",
        "VINSRC vin_src 0 PWL(0 0.25 5u 0.25 5.001u 0.45 10u 0.45 10.001u 0.05 15u 0.05 15.001u 0.85",
        "+ 20u 0.85 20.001u 0.25 25u 0.25 25.001u 0.65)",
        "RIN vin_src vin 1k",
        "XDUT vdda vddd 0 vin vref vcm clk en dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done huesar8",
        ".control",
        "set num_threads=1",
        "save vddd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0",
        "* The maximum step is 10 ns, not the convert testbench's 2 ns, to keep the bench within its CPU time.",
        "tran 2n 32.5u 0 10n uic",
        "let tend = time[length(time) - 1]",
        "echo \"result tend $&tend\"",
        "let half = v(vddd)[0] / 2",
        "let code = (v(dout7) gt half) * 128 + (v(dout6) gt half) * 64 + (v(dout5) gt half) * 32",
        "+ + (v(dout4) gt half) * 16 + (v(dout3) gt half) * 8 + (v(dout2) gt half) * 4",
        "+ + (v(dout1) gt half) * 2 + (v(dout0) gt half)",
    ]

    # Read each result 0.3 us after DONE
    for index in range(6):
        lines += [
            "let result = -1",
            f"meas tran result find code at={7.3 + 5 * index:.1f}u > /dev/null",
            f"echo \"result code_{index} $&result\"",
        ]
    lines.append(".endc")
    return start_spice(folder, "converter", lines)


def finish_converter(run):
    results = finish_spice(run)
    need(results, "converter", "tend")
    if results["tend"] < 32.5e-6 * 0.999:
        raise BenchError(f"converter: the transient stopped at {results['tend']} s")
    codes = need(results, "converter", *[f"code_{index}" for index in range(6)])
    if any(code < 0 or code != int(code) for code in codes):
        raise BenchError(f"converter: no output word at some read time: {codes}")
    return [int(code) for code in codes]


def write_params(path, corner, vref, vcm, bit_weights, taus, offset_v, noise_v, note):
    lines = [f"# huesar8 model parameters at {corner}, {note}",
             "# Weights are TOP steps in units of VREF/256 for a VREF step of the plate,",
             "# measured on the extracted cdac with both top switches off and the comparator on TOP.",
             "# noise_v is an estimate from .noise, not a transient measurement.",
             f"vref {vref}",
             f"vcm {vcm}",
             f"w_in {bit_weights['w_in']:.6f}"]
    lines += [f"w{bit} {bit_weights[f'w{bit}']:.6f}" for bit in BITS]
    lines += [f"offset_v {offset_v:.6e}", f"noise_v {noise_v:.6e}"]
    lines += [f"tau {level} {delay:.6e}" for level, delay in taus]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.name}")


class Model:
    def __init__(self, folder):
        self.folder = folder
        self.binary = folder / "model.vvp"
        sources = [ROOT / "model/huesar8_model_tb.sv", ROOT / "rtl/huesar8_model.sv", ROOT / "rtl/sar_logic.sv"]
        print("compiling the model testbench with Icarus", flush=True)
        result = subprocess.run(["iverilog", "-g2012", "-o", str(self.binary)] + [str(path) for path in sources],
                                cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or not self.binary.is_file():
            raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    def run(self, params, codes, stimulus, **options):
        print(f"running the model on {stimulus}, writing {codes}", flush=True)
        arguments = ["vvp", "-n", str(self.binary), f"+model_params={params}", f"+model_seed={SEED}",
                     f"+stimulus={stimulus}", f"+codes={codes}"]
        arguments += [f"+{key}={value}" for key, value in options.items()]
        log = self.folder / f"{pathlib.Path(codes).stem}.log"
        with open(log, "w") as output:
            status = subprocess.run(arguments, cwd=self.folder, stdout=output, stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        if status != 0 or "written to" not in text or re.search(r"fatal|error", text, re.IGNORECASE):
            raise BenchError(f"the model run on {stimulus} failed, see {log}")
        return linearity.read_codes(self.folder / codes)


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vref = float(environment("SIGNOFF_VREF"))
    vcm = float(environment("SIGNOFF_VCM"))
    lsb = vref / 256
    print(f"model bench at {corner} in {folder}")

    # Measure the blocks while the whole converter runs beside them, because its transient takes longest.
    # If a block deck fails, the converter is stopped before the error is raised.
    converter_run = start_converter(folder)
    try:
        bit_weights = weights(folder, vref)
        taus = tracking(folder, vcm)
        transition = offset(folder, vcm)
        noise_v = noise(folder)
    except BaseException:
        stop_spice(converter_run)
        raise
    transistor_codes = finish_converter(converter_run)

    # Refer the MSB transition to the comparator input through the measured weights
    offset_v = (bit_weights["w7"] * vref - bit_weights["w_in"] * transition) / 256

    # Write the parameters, and a noiseless copy for the offset check
    params = folder / "model.params"
    write_params(params, corner, vref, vcm, bit_weights, taus, offset_v, noise_v, "from benches/model.py")
    quiet = folder / "model_noiseless.params"
    write_params(quiet, corner, vref, vcm, bit_weights, taus, offset_v, 0.0, "noise set to zero for the offset check")
    model = Model(folder)

    # Check the offset's sign: the noiseless model must change its MSB where the transistors did
    margin = 0.5e-3
    below = model.run(quiet.name, "offset_below.txt", "dc", vin=f"{transition - margin:.6f}", conversions=2)
    above = model.run(quiet.name, "offset_above.txt", "dc", vin=f"{transition + margin:.6f}", conversions=2)
    if below[-1] >= 128 or above[-1] < 128:
        raise BenchError(f"the model does not reproduce the MSB transition at {transition:.6f} V: "
                         f"codes {below[-1]} below and {above[-1]} above")
    print(f"noiseless model changes its MSB within {margin * 1e3} mV of the transistors' {transition:.6f} V")

    # Run the model on the five levels, a ramp and a sine
    levels = model.run(params.name, "levels_model.txt", "levels")
    if len(levels) != 6:
        raise BenchError(f"the model gave {len(levels)} conversions of the levels, 6 expected")
    (folder / "dc_model.txt").write_text("".join(f"{code}\n" for code in levels[1:]))
    (folder / "dc_transistor.txt").write_text("".join(f"{code}\n" for code in transistor_codes[1:]))

    ramp_conversions = (256 + 2 * OVERDRIVE) * HITS
    ramp = model.run(params.name, "ramp_codes.txt", "ramp", low=f"{-OVERDRIVE * lsb:.6e}",
                     high=f"{(256 + OVERDRIVE) * lsb:.6e}", conversions=ramp_conversions)
    amplitude = vref / 2 * 10 ** (-BACKOFF_DB / 20)
    sine = model.run(params.name, "sine_codes.txt", "sine", middle=f"{vref / 2:.6f}", amplitude=f"{amplitude:.6f}",
                     cycles=CYCLES, conversions=SAMPLES)
    if len(ramp) != ramp_conversions or len(sine) != SAMPLES:
        raise BenchError(f"the model gave {len(ramp)} ramp and {len(sine)} sine conversions")

    # Judge the ramp, the sine and the agreement
    histogram = linearity.ramp_dnl(ramp)
    if histogram.hits[0] < HITS or histogram.hits[255] < HITS:
        raise BenchError(f"the ramp does not overdrive both ends: {histogram.hits[0]} hits at code 0, "
                         f"{histogram.hits[255]} at code 255")
    sndr = linearity.sndr_db(sine, CYCLES)
    differences = [model_code - transistor_code for model_code, transistor_code in zip(levels[1:], transistor_codes[1:])]
    agreement = max(abs(difference) for difference in differences)

    # Report the parameters and the detail
    print("parameters (also in model.params):")
    print(f"  w_in {bit_weights['w_in']:.4f}, bit weights " + " ".join(f"{bit_weights[f'w{bit}']:.4f}" for bit in BITS))
    print("  tracking delay " + ", ".join(f"{delay * 1e9:.2f} ns at {level} V" for level, delay in taus))
    print(f"  MSB transition {transition * 1e3:.3f} mV, comparator offset {offset_v * 1e3:.4f} mV")
    print(f"  comparator noise {noise_v * 1e6:.1f} uV rms (an estimate from .noise), "
          f"{noise_v * 256 / bit_weights['w_in'] * 1e6:.1f} uV referred to VIN through the attenuation on TOP")
    print("levels " + " ".join(f"{level} V" for level in LEVELS))
    print("  transistor codes " + " ".join(str(code) for code in transistor_codes[1:])
          + f" (start-up conversion {transistor_codes[0]})")
    print("  model codes " + " ".join(str(code) for code in levels[1:]) + f" (start-up conversion {levels[0]})")
    print("DNL at the major transitions: " + ", ".join(
        f"code {code} {linearity.dnl_at(histogram, code):+.4f} LSB" for code in (63, 127, 191)))
    print(f"largest DNL at code {histogram.largest_code}, smallest at code {histogram.smallest_code}")
    if histogram.missing:
        print("missing codes: " + " ".join(str(code) for code in histogram.missing))
    print(f"the SNDR uses noise_v, an estimate from .noise of {noise_v * 1e6:.1f} uV rms")

    print(f"dnl_lsb = {histogram.largest:.4f}")
    print(f"dnl_lsb = {histogram.smallest:.4f}")
    print(f"missing_codes = {len(histogram.missing)}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"agreement_lsb = {agreement}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, linearity.CodeFileError, ValueError, OSError) as error:
        print(f"model bench failed: {error}")
        sys.exit(1)
