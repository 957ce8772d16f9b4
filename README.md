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
`signoff run signoff/huesar8.toml` in the .ci/run of commit c828057 (SIGNOFF PASS), and the rows
of each drawn block alone from `signoff run` of its own configuration in the same .ci/run
(signoff/cdac.toml, signoff/comparator.toml, signoff/bias.toml, signoff/bpswitch.toml,
signoff/topswitch.toml and signoff/toplswitch.toml, each SIGNOFF PASS). Every analog block is
drawn: the cdac, the comparator, the bias, the bottom-plate switch, the top switch on TOP and
the top switch on TOPL (toplswitch), which has no PMOS helper. In the Source column, extracted
means transistors with all six drawn cells extracted by Magic from their layouts and the kit
standard cells extracted from the kit's layout, with the core's top level as SPICE; extracted BLOCK
means that block alone; model means the real-number model with parameters simulated at that
corner on the extracted blocks; and flow means the OpenROAD flow of the SAR logic. The
comparator noise, and so the SNDR, rest on an estimate from .noise. doc/datasheet.rst
describes the converter for its user, with these figures, the model's parameters, plots and
area.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| levels | +-2 LSB | -1 to 0 | -1 to 0 | -1 to 0 | extracted | convert |
| levels_typical | +-2 LSB at tt | -1 to 0 | | | extracted | convert |
| startup_time | 1 us | 0.220 us | 0.329 us | 0.309 us | extracted | startup |
| startup_conversion | +-2 LSB | -1 | -1 | -1 | extracted | convert |
| power | 60 uW at tt | 10.48 uW | | | extracted | convert |
| powerdown | 100 nA at tt | 6.41 nA | | | extracted | powerdown |
| powerdown_hot (stretch) | 1000 nA at ff_hot | | | 729 nA | extracted | powerdown |
| offset, 20 samples | +-20 mV at tt | -9.28 to 7.91 mV | | | extracted | offset |
| dnl | +-0.5 LSB | -0.094 to 0.125 | -0.094 to 0.078 | -0.109 to 0.172 | model | model |
| missing_codes | 0 | 0 | 0 | 0 | model | model |
| sndr | 45 dB | 49.0 dB | 48.6 dB | 48.9 dB | model | model |
| sndr_stretch (stretch) | 47 dB | 49.0 dB | 48.6 dB | 48.9 dB | model | model |
| agreement | 1 LSB | 0 | 0 | 0 | model and extracted | model |
| logic_bench | 0 failures | 0 | | | model | logic |
| logic_reset | 0 outputs | 0 | | | Icarus | logic |
| flow_slack | 0 ns or more | 0.178 ns | | | flow | flow |
| flow_violations | 0 | 0 | | | flow | flow |
| sampling_settling | +-0.125 LSB | 0.0006 | 0.00006 | -0.047 | extracted | sampling |
| top_recovery | 120 ns | 10 ns | 103 ns | 4 ns | extracted | sampling |
| top_droop | +-0.25 LSB | -0.016 | 0.0001 | 0.133 | extracted | sampling |
| tracking_spread | 20 ns | 2.5 ns | 6.9 ns | 1.9 ns | extracted | sampling |
| bridge_weight | +-0.3 LSB | 0.0007 | -0.023 | 0.030 | extracted | sampling |
| startup_mismatch, 20 samples | 1 us at tt | 0.129 to 0.258 us | | | extracted | startup |
| top_dip | +-0.05 LSB | -0.013 | -0.012 | -0.016 | extracted | sampling |
| comparator_gain | 5 | 5.95 | 5.35 | 5.97 | extracted | comparator |
| comparator_gain_low_supply | 5 at ff_hot, 1.08 V | | | 5.43 | extracted | comparator |
| trial_dnl_low_supply, codes 15 and 127 | +-0.5 LSB at ff_hot, 1.08 V | | | 0.037, 0.068 | extracted | trialdnl |
| comparator_delay | 50 ns | 0.54 ns | 0.88 ns | 0.43 ns | extracted | comparator |
| comparator_decisions | 0 | 0 | 0 | 0 | extracted | comparator |
| comparator_noise (estimate) | 600 uV | 187 uV | 174 uV | 221 uV | extracted | comparator |
| input_hold | +-0.125 LSB | -0.0003 | 0 | -0.0035 | extracted | inputstep |
| cdac_dnl (cdac) | +-0.3 LSB | -0.071 to 0.004 | -0.093 to 0.006 | -0.045 to 0.003 | extracted cdac | cdac_weights |
| lsb_coupling (cdac) | 0.1 fF | 0 fF | | | extracted cdac | cdac_coupling |
| msb_coupling (cdac) | 0.1 fF excess | -0.044 to 0.061 fF | | | extracted cdac | cdac_coupling |
| block_decisions (comparator) | 0 | 0 | 0 | 0 | extracted comparator | comparator_block |
| pren_load, prep_load (comparator) | 10 fF | 6.77, 6.53 fF | | | extracted comparator | wiring |
| pre_imbalance (comparator) | +-0.5 fF | 0.24 fF | | | extracted comparator | wiring |
| inn_load (comparator) | 5 fF | 2.48 fF | | | extracted comparator | wiring |
| bias_startup (bias) | 1 us | 0.246 us | 0.312 us | 0.302 us | extracted bias | bias_startup |
| vbn_load (bias) | 50 fF | 16.7 fF | | | extracted bias | wiring |
| bpswitch_settling (bpswitch) | +-0.125 LSB | 0.0003 | -0.00003 | -0.0065 | extracted bpswitch | bpswitch_settling |
| bot_load (bpswitch) | 2 fF | 1.26 fF | | | extracted bpswitch | wiring |
| topswitch_droop (topswitch) | +-0.25 LSB | 0.0025 | 0.0002 | 0.159 | extracted topswitch | topswitch_droop |
| top_load (topswitch) | 2 fF | 1.05 fF | | | extracted topswitch | wiring |
| toplswitch_droop (toplswitch) | +-0.25 LSB | -0.0001 | -0.00002 | -0.0015 | extracted toplswitch | toplswitch_droop |
| toplswitch_droop_low_supply (toplswitch) | +-0.25 LSB at ff_hot, 1.08 V | | | -0.0015 | extracted toplswitch | toplswitch_droop |
| topl_load (toplswitch) | 2 fF | 0.80 fF | | | extracted toplswitch | wiring |
| drc, lvs (each block) | clean, match | clean, match | | | drawn blocks | signoff |

The first twelve rows and agreement, logic_bench, logic_reset, flow_slack and flow_violations are
the specification's. The others are the project's own rows at the design budgets of the converter
and its blocks. The top-plate droop, which missed its budget at ff_hot with the first design, is
met since an attenuation capacitor of six units keeps TOP above 0.137 V while the sample is held,
which holds the top switch's TOP-side device at a negative gate-source voltage
(doc/design_notes.rst). In the last decisions TOPL rises to about 1.25 V, above a 1.08 V supply, so
its switch has no PMOS that would conduct from there toward VCM. trialdnl, which drives the core
through the converter's own trial sequence and reads TOP's residue at each decision, holds the
widths of codes 15 and 127 to within 0.07 LSB of one LSB at ff_hot on 1.08 V, and `make crossings`
finds them within -0.027 to +0.068 LSB with typical, slow and fast transistors at both ends of the
supply and temperature ranges (doc/crossings.rst). The converter's transitions lie 0.2 to 0.4 LSB
above the ideal ones, so levels just above a transition read one code low. The drawn analog blocks
measure 8162.5 um2 together and the routed SAR logic 101.2 um square (10243.5 um2); the core's top
level is not drawn yet. The .ci/run of commit c828057 on a clean clone with an empty HOME took 2147
s (35.8 min) and 223 CPU-minutes on 8 cores, with both converters and every block configuration.
The design review (doc/design_review.rst) lists each finding with the run that covers it,
doc/layout.rst the layout of every block and its extracted wiring, doc/sar_logic.rst the logic
testbench and flow, doc/crossings.rst the crossing runs, and signoff/pending every item that is not
met.

## huesar10

huesar10 is the 10-bit version of huesar8 with a trimmed bridge. It serves the same channel
(0 to 0.9 V from 1 kOhm, 1.08 to 1.32 V, -40 to 125 C, the same VREF and VCM) at the same
200 kS/s from a 2.4 MHz clock: twelve cycles a conversion, two to sample and ten to decide. Its
unit capacitor is a 10 um square MIM (about 152 fF), sized by MIM mismatch rather than kT/C, so
TOP carries about 5 pF. The LSB array of 32 units acts on TOP through the bridge at 1/32, and a
bank of five binary MIM capacitors (Cu/10 to 16 Cu/10) on TOPL, each switched to VSS from
TRIM[4:0], sets the load of TOPL and so the bridge ratio in steps of about 0.09 LSB. The code is
chosen once at tt and 27 C, as a production tester would, and held at every corner; the
testbenches drive the code in spice/huesar10_trim.spice (16). The bottom-plate switches are
parallel unit switches, one per unit capacitor on the sampling plates, so every plate tracks
VIN with the same time constant. The top switches hold their TOP-side gate at about -0.25 V
from a small charge pump while the sample is held, which keeps their leakage off TOP at 125 C
without huesar8's attenuation capacitor. The bias and the comparator are huesar8's drawn cells,
simulated from their extracted layouts; huesar10's own cells are schematics with wire
estimates. The SAR logic is huesar8's RTL with its width set to 10.

```
        VREF   VIN (1 kOhm source)                              VCM
          |     |                                                |
   +------v-----v------+  B9..B5, BS  +---------------+ TOP  +---v---------+
   | bpphase10 and     |------------->| cdac10        |----->| topswitch10 |<-- VNEG
   | 6 bpdrive10,      |              | MSB 16..1 + S |      +-------------+
   | 32 bpswitch10     |              | bridge Cb     | TOPL +-------------+
   +-------------------+  B4..B0      | LSB 16..1 + T |----->| topswitch10 |<-- VNEG
   | 5 bpdrive10,      |------------->| trim bank     |      +-------------+
   | 9 bpswitch10      |              +-------+-------+          +------+
   +---^--------^------+                      | TB4..TB0         | vneg |<-- CLK, EN
       | D9..D0 | SMP              5 trimswitch <-- TRIM[4:0]    +------+
   +---+--------+------+              +-------------+
   | sar_logic         |<----COMP-----| comparator  |<---- VCM, TOP
   | WIDTH = 10        |-----CLKC---->| (huesar8's) |<-- VBN --+------+
   | (d_cosim)         |              +-------------+          | bias |<-- EN
   +--^-----^-------+--+                                       +------+
      |     |       | DOUT[9:0], DONE
     CLK    EN
```

| Port | Direction | Description |
|---|---|---|
| CLK | input | 2.4 MHz clock, 50% duty |
| TRIM[4:0] | input | bridge trim code, static while EN is high, from the chip's fuses or a register |
| DOUT[9:0] | output | result of the last conversion |

The other ports are those of huesar8. One LSB is VREF / 1024 (0.88 mV) and the ideal code is
floor(1024 VIN / VREF).

### Results

Every figure below comes from `signoff run signoff/huesar10.toml` in the .ci/run of commit
4a8553b, on a clean clone with an empty HOME, which ends in SIGNOFF OPEN: 20 of its 25 rows are
met and the other five are listed in signoff/pending, because the real-number model of huesar10
(dnl10, missing_codes10, sndr10, agreement10) and its offset testbench over mismatch samples
(offset10) are not built yet. In the Source column, schematic means transistors with huesar10's
own cells from their schematics and the bias, comparator and kit standard cells extracted from
their layouts. The limits are the project's own, in signoff/huesar10.limits.toml (the rows of
the plan) and signoff/huesar10.toml (rows at the budgets of the blocks).

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| levels10 | +-2 LSB | -1 to 0 | -1 to 0 | -2 to -1 | schematic | convert10 |
| levels10_typical | +-2 LSB at tt | -1 to 0 | | | schematic | convert10 |
| startup10_conversion | +-2 LSB | 0 | 0 | -1 | schematic | convert10 |
| power10 | 60 uW at tt | 11.77 uW | | | schematic | convert10 |
| powerdown10 | 100 nA at tt | 5.26 nA | | | schematic | powerdown10 |
| dnl10, missing_codes10, sndr10, agreement10 | 0.5 LSB, 0, 56 dB, 1 LSB | not built | | | model | |
| offset10, 20 samples | +-20 mV at tt | not built | | | schematic | |
| dnl10_mismatch, 20 samples | +-0.5 LSB at tt | -0.268 to 0.249 | | | cdac10 weights | trim10 |
| trim_margin | 2 codes at tt | 15 (code 16) | | | schematic | trim10 |
| boundary10_hot | +-0.5 LSB at ff_hot | | | 0 (to 0.2 LSB) | schematic | trim10 |
| trim_held | 0 codes at tt | 0 | | | schematic | trim10 |
| trimmed_dnl10 | +-0.3 LSB | -0.034 to 0.009 | -0.034 to 0.009 | -0.026 to 0.010 | schematic | trim10 |
| bridge10_weight | +-0.3 LSB | -0.011 | -0.013 | 0.028 | schematic | sampling10 |
| sampling10_settling | +-0.125 LSB | 0.0077 | 0.0006 | 0.099 | schematic | sampling10 |
| top10_recovery | +-0.125 LSB | 0.0000002 | 0.00003 | -0.00001 | schematic | sampling10 |
| b9_settling | +-0.125 LSB | 0.00006 | -0.00004 | -0.0058 | schematic | sampling10 |
| top10_droop | +-0.25 LSB | -0.0042 | -0.0030 | 0.061 | schematic | sampling10 |
| tracking10_spread | 4 ns | 1.03 ns | 2.98 ns | 1.24 ns | schematic | sampling10 |
| top10_dip | +-0.05 LSB | 0.000003 | -0.00008 | -0.0015 | schematic | sampling10 |
| vneg_level | -0.35 to -0.15 V | -0.256 to -0.197 V | -0.231 to -0.183 V | -0.262 to -0.195 V | schematic | convert10 |
| vneg_start | -0.35 to -0.15 V | -0.222 V | -0.202 V | -0.228 V | schematic | convert10 |
| comparator10_noise (estimate) | 260 uV | 196 uV | 182 uV | 232 uV | extracted comparator | comparator10 |

The converter's transitions lie about 0.2 LSB above the ideal ones at tt and 1.1 LSB above them
at ff_hot, where 0.85 V reads 965 against 967, at the edge of levels10. Most of that offset is
the drawn comparator's own (design notes); it is listed in signoff/pending. The power is 10.80 uW
from VDDA, 1.00 uW from VREF and -0.04 uW from VCM at tt. The comparator noise is an estimate
from .noise, referred to VIN through the attenuation on TOP (0.95), and it stays under the
260 uV that the 10-bit budget allows, so huesar10 keeps huesar8's comparator. The 20 mismatch
samples chose trim codes 15 to 18. A run of signoff/huesar10.toml alone, at commit 153c8d9 on
8 cores, took 11.6 minutes and 82 CPU-minutes.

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
make            # build everything and convert with both converters at tt
make test       # script tests, layout rules, signoff run on every configuration, open items
make model      # the model bench at tt
make logic      # the logic testbench and reset test
make plots      # redraw the datasheet plots from the last signoff run
make crossings  # block benches, convert and trialdnl at the crossings, outside CI
```

`make build` netlists the cells, builds the d_cosim libraries of the 8-bit and 10-bit logic, draws
the six analog blocks into build/layout (`make layout`, or `make layout-CELL` for one) and runs the
OpenROAD flow of the SAR logic into build/flow (`make flow`). `make test` runs the tests of the
linearity code, the trim arithmetic and the measurement scripts with pytest (`make check`),
measures the layout rules on every drawn block and on the routed logic (`make rules`, `make
rules-logic`), runs `signoff run` on signoff/huesar8.toml (the whole converter, which includes the
locked limits signoff/huesar8.limits.toml) and signoff/huesar10.toml (the 10-bit converter, with
its own limits in signoff/huesar10.limits.toml) side by side, and beside them on the configuration
of each drawn block (signoff/cdac.toml, signoff/comparator.toml, signoff/bias.toml,
signoff/bpswitch.toml, signoff/topswitch.toml and signoff/toplswitch.toml), prints their logs from
build/test and then prints signoff/pending. .ci/run builds everything from a clean clone and runs
`make test`.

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
| cells/ | leaf schematics (xschem) of both converters, and the scripts that write the regular cdac and cdac10 arrays |
| layout/ | Magic scripts of the six drawn blocks, their shared painting procedures, the EXTBlock marker and the layout rule script |
| spice/ | upper levels: huesar8_core (analog) and huesar8 (with the logic); huesar10_dac (sampling network and split DAC), huesar10_core and huesar10, and the trim code that huesar10's testbenches drive |
| rtl/ | SAR logic (generic in its width), its 8-bit and 10-bit d_cosim wrappers and the real-number model huesar8_model |
| model/ | NumPy linearity code, the bridge trim arithmetic, the model's testbench and its description |
| flow/ | OpenROAD flow script of the SAR logic, its constraints and the fill step |
| benches/ | ngspice testbenches and the command benches model, logic, flow and trim10 |
| signoff/ | sign-off configurations, locked limits and open items |
| crossings/ | configuration of the crossing corners, run by `make crossings` |
| tests/ | pytest cases, the logic testbenches (tests/logic/), test inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | datasheet and its plot script, layout, SAR logic, crossings, design review and design notes |
