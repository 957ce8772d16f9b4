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

The table below holds every row that `signoff` judges, with the run and the netlist that each
figure comes from. The converter, block, model and logic figures come from
`signoff run signoff/huesar8.toml` at commit e8b329e (SIGNOFF OPEN: every row but top_droop is
met, and top_droop stands in signoff/pending), and the cdac rows from
`signoff run signoff/cdac.toml` at the same commit (SIGNOFF PASS). In the Source column,
extracted means transistors with the drawn cdac extracted by Magic and every other block as its
schematic netlist, schematic means schematic netlists alone, model means the real-number model
with parameters simulated at that corner, and flow means the OpenROAD flow of the SAR logic. The
comparator noise, and so the SNDR, rest on an estimate from .noise. doc/datasheet.rst describes
the converter for its user, with these figures, the model's parameters, plots and area.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| levels | +-2 LSB | -1 to 0 | -1 to 0 | 0 | extracted | convert |
| levels_typical | +-2 LSB at tt | -1 to 0 | | | extracted | convert |
| startup_time | 1 us | 0.278 us | 0.264 us | 0.308 us | schematic | startup |
| startup_conversion | +-2 LSB | 0 | 0 | 0 | extracted | convert |
| power | 60 uW at tt | 10.5 uW | | | extracted | convert |
| powerdown | 100 nA at tt | 6.64 nA | | | extracted | powerdown |
| powerdown_hot (stretch) | 1000 nA at ff_hot | | | 737 nA | extracted | powerdown |
| offset, 20 samples | +-20 mV at tt | -3.83 to 5.30 mV | | | extracted | offset |
| dnl | +-0.5 LSB | -0.094 to 0.078 | -0.078 to 0.062 | -0.094 to 0.110 | model | model |
| missing_codes | 0 | 0 | 0 | 0 | model | model |
| sndr | 45 dB | 49.3 dB | 48.3 dB | 49.2 dB | model | model |
| sndr_stretch (stretch) | 47 dB | 49.3 dB | 48.3 dB | 49.2 dB | model | model |
| agreement | 1 LSB | 1 | 1 | 0 | model and extracted | model |
| logic_bench | 0 failures | 0 | | | model | logic |
| logic_reset | 0 outputs | 0 | | | Icarus | logic |
| flow_slack | 0 ns or more | 0.178 ns | | | flow | flow |
| flow_violations | 0 | 0 | | | flow | flow |
| sampling_settling | +-0.125 LSB | 0.0006 | -0.0037 | -0.047 | extracted | sampling |
| top_recovery | 120 ns | 14 ns | 109.5 ns | 5 ns | extracted | sampling |
| top_droop | +-0.25 LSB | -0.005 | -0.003 | 0.799 (missed, pending) | extracted | sampling |
| tracking_spread | 20 ns | 2.5 ns | 15.9 ns | 1.9 ns | extracted | sampling |
| bridge_weight | +-0.3 LSB | -0.002 | -0.023 | 0.026 | extracted | sampling |
| startup_mismatch, 20 samples | 1 us at tt | 0.237 to 0.302 us | | | schematic | startup |
| top_dip | +-0.05 LSB | -0.0008 | -0.00001 | -0.015 | extracted | sampling |
| comparator_gain | 5 | 7.35 | 8.95 | 5.72 | schematic | comparator |
| comparator_gain_low_supply | 5 at ff_hot, 1.08 V | | | 5.37 | schematic | comparator |
| comparator_delay | 50 ns | 0.45 ns | 0.81 ns | 0.40 ns | schematic | comparator |
| comparator_decisions | 0 | 0 | 0 | 0 | schematic | comparator |
| comparator_noise (estimate) | 600 uV | 167 uV | 131 uV | 228 uV | schematic | comparator |
| input_hold | +-0.125 LSB | -0.0017 | -0.00004 | -0.012 | extracted | inputstep |
| cdac_dnl (cdac) | +-0.3 LSB | -0.023 to 0.002 | -0.045 to 0.003 | -0.001 to 0.012 | extracted cdac | cdac_weights |
| lsb_coupling (cdac) | 0.1 fF | 0 fF | | | extracted cdac | cdac_coupling |
| msb_coupling (cdac) | 0.1 fF excess | -0.011 to 0.016 fF | | | extracted cdac | cdac_coupling |
| drc, lvs (cdac) | clean, match | clean, match | | | drawn cdac | signoff |

The first twelve rows and agreement, logic_bench, logic_reset, flow_slack and flow_violations
are the specification's. The others are the project's own rows at the design budgets of the
converter. The top-plate droop at ff_hot misses its budget after three recorded attempts
(doc/design_notes.rst). The drawn cdac measures 96.2 um by 42.8 um (4116.5 um2) and the routed
SAR logic 101.2 um square (10243.5 um2). The design review (doc/design_review.rst) lists each
finding with the run that covers it, doc/layout.rst the layout and its extracted couplings,
doc/sar_logic.rst the logic testbench and flow, doc/crossings.rst the crossing runs, and
signoff/pending every item that is not met.

## Building and testing

You need the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), ngspice 45 with d_cosim and
vlnggen, Verilator, Icarus Verilog, Yosys, OpenROAD with its stock flow (FLOW_HOME, default
/opt/orfs/flow), xschem, Magic, Netgen, KLayout with its Python module, a Python (PYTHON_EXE,
default /opt/eda/bin/python3) with NumPy, pytest and matplotlib, GNU make, and the sign-off
command `signoff`, which judges every figure against the specification's limits. Only a run
whose last line is SIGNOFF PASS is signed off. The other verdicts (OPEN, PARTIAL, FAIL) are
not. .ci/run builds a Python environment with pytest and matplotlib on top of the machine's
KLayout Python.

```
make            # netlist the cells, draw the cdac, route the logic and convert at tt
make test       # script tests, layout rules, signoff run on every configuration, open items
make model      # the model bench at tt
make logic      # the logic testbench and reset test
make plots      # redraw the datasheet plots from the last signoff run
make crossings  # block benches and convert at the crossings, outside CI
```

`make build` netlists the cells, builds the d_cosim library, draws the cdac into build/layout
and runs the OpenROAD flow of the SAR logic into build/flow (`make flow`). `make test` runs the
tests of the linearity code and of the measurement scripts with pytest (`make check`), measures
the layout rules on the drawn cdac and on the routed logic (`make rules`, `make rules-logic`),
runs `signoff run` on signoff/huesar8.toml (the whole converter, which includes the locked
limits signoff/huesar8.limits.toml) and on signoff/cdac.toml (the drawn cdac alone), and then
prints signoff/pending. .ci/run builds everything from a clean clone and runs `make test`.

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

A conversion takes ten clock cycles, and the first sample is taken 1 us after EN rises when EN
rises just after a clock edge. Hold VIN within 0.1 V of its sampled value from the sampling
instant (the falling clock edge of the second cycle) until the next rising edge. The result
appears on DOUT with a one-cycle DONE pulse at the start of the next conversion. When EN falls,
the converter resets at once and draws only leakage. doc/datasheet.rst gives the timing, the
input and power-down rules and every figure.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf schematics (xschem), and the script that writes the regular cdac array |
| layout/ | Magic script of the drawn cdac and the layout rule script |
| spice/ | upper levels, huesar8_core (analog) and huesar8 (with the logic) |
| rtl/ | SAR logic, its d_cosim wrapper and the real-number model huesar8_model |
| model/ | NumPy linearity code, the model's testbench and its description |
| flow/ | OpenROAD flow script of the SAR logic, its constraints and the fill step |
| benches/ | ngspice testbenches and the command benches model, logic and flow |
| signoff/ | sign-off configurations, locked limits and open items |
| crossings/ | configuration of the crossing corners, run by `make crossings` |
| tests/ | pytest cases, the logic testbenches (tests/logic/), test inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | datasheet and its plot script, layout, SAR logic, crossings, design review and design notes |
