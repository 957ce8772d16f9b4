# huesar8

huesar8 is an 8-bit, 200 kS/s successive-approximation ADC on IHP SG13G2. It is hard IP for the
housekeeping channel of a power-management chip: it wakes, converts a scaled rail or the die
temperature voltage over 0 to 0.9 V, and sleeps again. It runs from 1.08 to 1.32 V over -40 to
125 C, from a 0.9 V reference, a 0.45 V common mode and a 2 MHz clock.

The input is sampled onto the MSB side of a split capacitor DAC while both top plates are held
at VCM. The DAC then steps through the trial codes and a clocked comparator compares the
MSB-side top plate (TOP) with VCM. The two 4-bit arrays are joined by a bridge capacitor, and its
value, together with the parasitic on the LSB-side top plate (TOPL), sets the weight of the LSB
array and so the DNL at every 16-code boundary. Every analog device is an sg13_lv device of the
PDK. The SAR logic is SystemVerilog and runs inside the transistor testbenches through
ngspice's d_cosim with Verilator.

```
        VREF   VIN (1 kOhm source)                          VCM
          |     |                                            |
   +------v-----v-----+  B7..B4, BS  +-----------+ TOP  +----v-------+
   | bpswitch x5      |------------->| cdac      |----->| topswitch  |
   | (sample VIN)     |              | MSB 8421+S|      +------------+
   +------------------+              | bridge Cb | TOPL +------------+
   | bpswitch x4      |  B3..B0      | LSB 8421+T|----->| topswitch  |
   | (SMP tied low)   |------------->|           |      +------------+
   +---^--------^-----+              +-----+-----+
       | D7..D0 | SMP                      | TOP
   +---+--------+-----+              +-----v-------+
   | sar_logic        |<----COMP-----| comparator  |<---- VCM
   | (d_cosim)        |-----CLKC---->| preamp +    |
   +--^-----^------+--+              | StrongARM   |<-- VBN --+------+
      |     |      | DOUT[7:0], DONE +-------------+          | bias |<-- EN
     CLK    EN
```

## Results

Every figure below is from transistor-level simulation in ngspice. The converter figures come
from `signoff run signoff/huesar8.toml` in the .ci/run of commit 16dacf6, where the cdac is the
drawn layout extracted by Magic and every other block is its schematic netlist with junction
areas (no mismatch unless stated). The cdac figures come from `signoff run signoff/cdac.toml` at
commit 5a2e253 (SIGNOFF PASS), on the extracted cdac alone. The model, the logic bench and the
logic flow are not built yet, so no figure comes from the model.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Error on 0.05 to 0.85 V, extracted cdac | +-2 LSB | -1 (0.45 V) | -1 (0.45 V) | 0 | convert |
| Error of the conversion 1 us after EN, extracted cdac | +-2 LSB | 0 | 0 | 0 | convert |
| Analog power at 200 kS/s, extracted cdac | 60 uW at tt | 10.5 uW | 5.7 uW | 20.5 uW | convert |
| Reference settling after EN | 1 us | 0.28 us | 0.26 us | 0.31 us | startup |
| Reference settling, 20 mismatch samples | 1 us at tt | 0.24 to 0.30 us | | | startup |
| Power-down current, extracted cdac | 100 nA at tt, 1 uA at ff_hot (stretch) | 6.6 nA | | 737 nA | powerdown |
| Input offset, 20 mismatch samples, extracted cdac | +-20 mV at tt | -3.8 to 5.3 mV (sigma 2.5 mV) | | | offset |
| DNL over codes 1 to 254 from the extracted weights | +-0.3 LSB (budget) | -0.023 to 0.002 LSB | -0.045 to 0.003 LSB | -0.001 to 0.012 LSB | cdac_weights |
| Top-plate droop over eight decisions, extracted cdac | +-0.25 LSB (budget) | -0.005 LSB | -0.003 LSB | 0.799 LSB (open) | sampling |

The codes at tt for 0.25, 0.45, 0.05, 0.85, 0.25 and 0.65 V are 71, 127, 14, 241, 71 and 184.
Each equals floor(256 VIN / VREF) but the one at 0.45 V, which lies exactly on the 127 to 128
transition. The drawn cdac measures 96.2 um by 42.8 um (4116.5 um2) and passes the PDK's DRC and
LVS. The top-plate droop at ff_hot misses its budget after three recorded attempts and is listed.
The design review (doc/design_review.rst) lists the block figures, doc/layout.rst the layout
and its extracted couplings, doc/crossings.rst the crossing runs, and signoff/pending every row
that is not met or not built yet.

## Building and testing

You need the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), ngspice 45 with d_cosim and
vlnggen, Verilator, xschem, Magic, Netgen, KLayout with its Python module (PYTHON_EXE, default
/opt/eda/bin/python3), GNU make and the sign-off command `signoff`, which judges every figure
against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off.
The other verdicts (OPEN, PARTIAL, FAIL) are not.

```
make            # netlist the cells, draw the cdac, build the logic and convert at tt
make test       # script tests, layout rules, signoff run on every configuration, open items
make crossings  # block benches and convert at the crossings, outside CI
```

`make` prints the five codes of the typical corner. `make test` runs the tests of the
measurement scripts (`make check`), measures the layout rules on the drawn cdac (`make rules`),
runs `signoff run` on signoff/huesar8.toml (the whole converter, which includes the locked
limits signoff/huesar8.limits.toml) and on signoff/cdac.toml (the drawn cdac alone), and then
prints signoff/pending. .ci/run builds everything from a clean clone and runs `make test`.
`make layout` draws the cdac into build/layout, and `make plots` redraws the datasheet plots in
doc/ from the last `signoff run` and the drawn cdac. The crossings and their results are described in doc/crossings.rst.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | analog supply, 1.08 to 1.32 V |
| VDDD | supply | logic supply, same range as VDDA |
| VSS | supply | ground |
| VIN | input | 0 to 0.9 V, through up to 1 kOhm |
| VREF | input | 0.9 V reference |
| VCM | input | 0.45 V common mode |
| CLK | input | 2 MHz clock, 50% duty |
| EN | input | high releases power-down, asynchronous |
| DOUT[7:0] | output | result of the last conversion |
| DONE | output | high for one clock cycle after every conversion, from the edge that loads DOUT |

## Using the converter

A conversion takes ten clock cycles. The first sampling cycle starts at the second rising CLK edge
after EN rises. VIN is tracked from the rising edge that starts a conversion (R0) and the sample
is taken at the falling edge of the second cycle (F1), 750 ns later. The bottom plates stay on
VIN until the next rising edge (R2), 250 ns after the sample.

Hold VIN within 0.1 V of its sampled value from F1 until R2, and switch an input multiplexer
only after R2. The top plate floats from F1, so a larger step moves TOP with it. A fall of 0.8 V
drives TOP below ground, and the top switches then leak charge from VCM into the held sample
(the inputstep testbench in the .ci/run of commit 16dacf6 shows both cases: a 0.1 V fall moves
the sample by at most 0.012 LSB, and a 0.8 V fall by 21 LSB at ff_hot). The result of a
conversion appears on DOUT at the R0 that starts the next one, and DONE is high for that one
cycle after every conversion, also when the code is unchanged.

When EN falls, the logic resets at once. Both top plates are then held at VCM, every bottom plate
is grounded, the comparator rests in reset and the reference is off. The clock may keep running
in power-down.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf schematics (xschem), and the script that writes the regular cdac array |
| layout/ | Magic script of the drawn cdac, its picture script and the layout rule script |
| spice/ | upper levels, huesar8_core (analog) and huesar8 (with the logic) |
| rtl/ | SAR logic and its d_cosim wrapper |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configurations, locked limits and open items |
| crossings/ | configuration of the crossing corners, run by `make crossings` |
| tests/ | tests of the measurement scripts, their inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | layout, crossings, design review and design notes |
