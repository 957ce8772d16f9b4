# Real-number model

`huesar8_model` (rtl/huesar8_model.sv) runs the unchanged `sar_logic` RTL in Icarus around three
equations. When SMPT falls it samples VIN(t - tau(VIN)), with tau interpolated in a table. It sums
the DAC charge on TOP as VCM - w_in VIN / 256 + sum(w_k D_k) VREF / 256. At each falling CLK edge
while DEC is high it sets COMP when VCM + offset_v plus a Gaussian draw of noise_v reaches TOP.
A difference within 1 pV of zero counts as reaching it, so an input exactly on a transition
converts to the upper code, as floor(256 VIN / VREF) does. The weights are TOP steps in units of
VREF/256 for a VREF step of a bottom plate, so an ideal array has w_in 256 and w7..w0 of 128 down
to 1.

The model keeps the last 64 changes of VIN for the tracking delay and stops with an error when
they do not reach back that far, so a testbench must not change VIN more often than every
tau / 64.

## Parameter file

You name the file with `+model_params=FILE` and the noise seed with `+model_seed=N` (default 1).
Each line holds a name and a value, `#` starts a comment, and an unknown name stops the simulation.

| Name | Unit | Meaning |
|---|---|---|
| vref, vcm | V | reference and common mode |
| w_in | VREF/256 | TOP step for a VREF step of the five sampling plates together |
| w7 .. w0 | VREF/256 | TOP step for a VREF step of one bottom plate |
| offset_v | V | comparator offset at its input, added to VCM in the comparison |
| noise_v | V rms | comparator noise at its input |
| tau VIN TAU | V, s | one point of the tracking delay table, repeated in rising VIN |

tests/cases/model_ideal.params describes an ideal converter.

## Model bench

`benches/model.py` is the command bench `model` of signoff/huesar8.toml, and `make model` runs it
at tt. At each corner it measures the parameters on the extracted cdac, the switch and comparator
schematics and the bias, converts the five DC levels with the whole converter, and writes
model.params into its run folder with the codes below. Its ngspice decks and logs stay in the same
folder.

| File | Contents |
|---|---|
| model.params | measured parameters, noise_v labelled as an estimate from .noise |
| dc_transistor.txt, dc_model.txt | codes of 0.45, 0.05, 0.85, 0.25 and 0.65 V, in that order |
| ramp_codes.txt | ramp from -2 to 258 LSB, 64 conversions a code |
| sine_codes.txt | 4096 conversions of a sine of 1945 cycles (94.97 kHz) at -0.5 dBFS about VREF/2 |

The bit weights are measured with steps that move TOP by about 25 mV, because the comparator input
and the top switches load TOP with a capacitance that changes with its voltage, while every
decision is taken with TOP near VCM. The offset is the MSB transition of the core found by
bisection, referred to the comparator input through w7 and w_in, and the bench checks that the
noiseless model changes its MSB within 0.5 mV of that transition.

`model/linearity.py` reads the code files and computes the DNL from the ramp histogram (end codes
left out), the missing codes and the SNDR of the sine (no window, DC left out). Its tests are in
tests/test_linearity.py.

## Testbench

model/huesar8_model_tb.sv drives CLK and EN as the convert testbench does and writes one code a line
to `+codes=FILE`.

| Plusargs | Stimulus |
|---|---|
| `+stimulus=levels` | 0.25 V for the start-up conversion, then the five DC levels |
| `+stimulus=dc +vin=V +conversions=N` | one level |
| `+stimulus=ramp +low=V +high=V +conversions=N` | linear ramp over N + 1 conversion periods |
| `+stimulus=sine +middle=V +amplitude=V +cycles=M +conversions=N` | M cycles over N conversions |

## Bridge trim arithmetic

`model/trim.py` holds the arithmetic of huesar10's trim search, generic in the number of bits. It
computes the DAC level of every code from the bit weights (MSB first, TOP steps per volt on each
plate), the DNL of codes 1 to 2^N - 2 in LSB of the input weight, the worst DNL of each trim code,
the chosen code (the least worst DNL, a tie going to the code nearer the middle) with its distance
from the ends of the range, and the DNL of the two codes either side of a boundary from a ramp of
equal steps. Its tests are in tests/test_trim.py. The trim bench (benches/trim10.py) uses it on
the weights that benches/cdac10_weights.py measures for every trim code.
