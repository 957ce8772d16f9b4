huesar8 datasheet
=================

huesar8 is an 8-bit, 200 kS/s successive-approximation ADC on IHP SG13G2, delivered as hard IP
for the housekeeping channel of a power-management chip. The channel wakes the converter,
converts a scaled rail or the die-temperature voltage over 0 to 0.9 V, and puts it back into
power-down. It runs from 1.08 to 1.32 V over -40 to 125 C, from a 0.9 V reference, a 0.45 V
common mode and a 2 MHz clock, and draws about 10.5 uW while converting at the typical corner.
Every analog block is drawn, and every figure of the converter is simulated with all of them
extracted from their layouts.

The input is sampled onto the bottom plates of the MSB side of a split capacitor DAC while both
top plates are held at the common mode. The DAC then steps through the trial codes, and a
clocked comparator (a resistively loaded preamplifier and a StrongARM latch) compares the
MSB-side top plate with the common mode. The two 4-bit arrays are joined by a bridge capacitor,
sized from the extracted parasitics of the drawn DAC, which sets the weight of the LSB array.
An attenuation capacitor of six units on the MSB-side top plate keeps that plate above about
0.14 V while the sample is held, so the top switch does not leak into it at 125 C. The
LSB-side top plate rises above a 1.08 V supply in the last decisions, so its switch has no
PMOS that would conduct from there. A beta-multiplier reference biases the comparator and
starts by itself when EN rises.

Where the figures come from
---------------------------

Every figure in this datasheet names its source and its run.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Source
     - Meaning
   * - extracted
     - Transistor-level ngspice simulation of the whole converter or a block, in which all six
       analog cells (cdac, comparator, bias, bottom-plate switch, top switch and TOPL switch) are
       their drawn layouts extracted by Magic (capacitance only), and the kit standard cells of the
       clock gate and the logic buffers are the kit's layouts, extracted the same way. Only the
       wiring between the blocks is not drawn: the core's top level is a SPICE netlist with one
       wire estimate, 15 fF on the comparator clock.
   * - model
     - The real-number SystemVerilog model in Icarus around the SAR logic RTL. Its parameters
       (bit weights, tracking delay, comparator offset and noise) are simulated at the same
       corner, in the same run, on the extracted blocks.
   * - flow
     - The stock OpenROAD flow of the SAR logic on sg13g2_stdcell.

The converter, block and model figures come from ``signoff run signoff/huesar8.toml`` in the
.ci/run of commit c828057 (SIGNOFF PASS), and the figures of each drawn block alone from
``signoff run`` of its own configuration (signoff/cdac.toml, signoff/comparator.toml,
signoff/bias.toml, signoff/bpswitch.toml, signoff/topswitch.toml and signoff/toplswitch.toml)
in the same .ci/run, each SIGNOFF PASS. The plots are drawn from the outputs of that run by
``make plots`` (``doc/plots.py``). A figure given for one corner was simulated at that corner only.

ngspice has no periodic noise analysis, and its devices make no noise in a transient. The
comparator noise is therefore an estimate from a .noise analysis of the preamplifier, referred
to its input, and every model figure that depends on it (SNDR, DNL, missing codes and agreement) is
marked as resting on that estimate.

Using the converter
-------------------

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - VDDA
     - supply
     - analog supply, 1.08 to 1.32 V
   * - VDDD
     - supply
     - logic supply, same range as VDDA
   * - VSS
     - supply
     - ground
   * - VIN
     - input
     - 0 to 0.9 V, from a source of up to 1 kOhm
   * - VREF
     - input
     - 0.9 V reference, from a source of up to 100 Ohm
   * - VCM
     - input
     - 0.45 V common mode, from a source of up to 100 Ohm
   * - CLK
     - input
     - 2 MHz clock, 50% duty
   * - EN
     - input
     - high releases power-down, asynchronous
   * - DOUT[7:0]
     - output
     - result of the last conversion, straight binary
   * - DONE
     - output
     - high for one clock cycle after every conversion, from the edge that loads DOUT

Conversion
~~~~~~~~~~

The result is floor(256 VIN / VREF). A conversion takes ten clock cycles, so the converter
delivers 200 kS/s from a 2 MHz clock. Cycle k starts at rising edge Rk and has its falling edge
Fk in the middle. While EN is high, conversions follow each other without a gap.

.. list-table::
   :header-rows: 1
   :widths: 10 52 38

   * - Cycle
     - What happens
     - Outputs
   * - 0, 1
     - VIN is tracked on the MSB-side bottom plates. The top plates are released at F1, which
       is the sampling instant, 750 ns after R0.
     - SMPT high until F1, SMP high
   * - 2
     - The bottom plates leave VIN at R2 and the DAC goes to the MSB trial code. The
       comparator decides bit 7 while CLK is low.
     - DEC high
   * - 3 to 8
     - Each rising edge keeps or clears the bit just decided and sets the next trial bit.
     - DEC high
   * - 9
     - Bit 0 is decided. The next R0 loads DOUT, pulses DONE and starts the next conversion.
     - DONE high for cycle 0 of the next conversion

The first sampling cycle starts at the second rising CLK edge after EN rises, which is 1 us
after EN when EN rises just after an edge. The reference settles well within that time (see the
start-up figures), so the first conversion is valid.

Input
~~~~~

Drive VIN from a source of 1 kOhm or less. The input sees the MSB array and the sampling unit,
about 0.8 pF in all, through a complementary switch, and the sample settles to within 1/8 LSB
in the 750 ns window for every step that the converter's benches apply (0 to 0.85 V after a
wake, and 0.85 to 0.05 V between conversions).

Hold VIN within 0.1 V of its sampled value from F1 until R2, and switch an input multiplexer
only after R2. The top plate floats from F1 while the bottom plates are still on VIN, so a
larger step moves TOP with it. A fall of 0.8 V drives TOP below ground, and the top switches
then leak charge from VCM into the held sample.

Power-down
~~~~~~~~~~

When EN falls, the logic resets at once, in any cycle. Both top plates are then held at VCM,
every bottom plate is grounded, the comparator rests in reset and the reference is off. The
clock may keep running in power-down. A wake after any EN low time, even a pulse of 20 ns,
restarts the reference cleanly. Hold EN low while the supplies come up, because the logic is
reset only by EN low, and its registers have no defined state before that.

Performance
-----------

The three corners of the specification are tt (typical transistors and passives, 1.2 V,
27 C), ss_cold (slow transistors, high-resistance and high-capacitance passives, 1.08 V, -40 C)
and ff_hot (fast transistors, low passives, 1.32 V, 125 C). VREF is 0.9 V and VCM 0.45 V at
every corner.

Converter
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Error on 0.05, 0.25, 0.45, 0.65 and 0.85 V
     - +-2 LSB
     - -1 to 0 LSB
     - -1 to 0 LSB
     - -1 to 0 LSB
     - extracted
   * - Codes for 0.45, 0.05, 0.85, 0.25 and 0.65 V
     - 
     - 127 13 241 70 184
     - 127 13 241 70 184
     - 127 13 241 70 184
     - extracted
   * - Error of the conversion started 1 us after EN (0.25 V)
     - +-2 LSB
     - -1 LSB
     - -1 LSB
     - -1 LSB
     - extracted
   * - Analog supply, reference and common-mode power at 200 kS/s
     - 60 uW at tt
     - 10.48 uW
     - 5.69 uW
     - 20.43 uW
     - extracted
   * - of which VDDA
     - 
     - 10.29 uW
     - 5.49 uW
     - 20.24 uW
     - extracted
   * - of which VREF
     - 
     - 0.197 uW
     - 0.212 uW
     - 0.192 uW
     - extracted
   * - of which VCM
     - 
     - -0.006 uW
     - -0.006 uW
     - -0.005 uW
     - extracted
   * - Power-down current (VDDA, VREF and VCM)
     - 100 nA at tt, 1 uA at ff_hot (stretch)
     - 6.4 nA
     - 
     - 729 nA
     - extracted
   * - Input offset, untrimmed, 20 mismatch samples
     - +-20 mV at tt
     - -9.3 to 7.9 mV (mean 1.5 mV, sigma 4.5 mV)
     - 
     - 
     - extracted

The converter's transitions lie a fraction of an LSB above the ideal ones: without mismatch the
127 to 128 transition lies 0.90 mV (tt), 0.66 mV (ss_cold) and 1.49 mV (ff_hot) above 0.45 V
(model bench). 0.45 V lies exactly on that transition, and 0.25 V and 0.05 V lie 0.11 LSB and
0.22 LSB above theirs, so those levels read one code low. The offset figure is the 127 to 128
transition less 0.45 V, found by bisection on the MSB decision of the sampling network, cdac,
top switches, comparator and bias, with 20 fixed-seed mismatch draws. The attenuation on TOP
divides the comparator's own offset into a larger input offset than before the droop fix
(design notes). The power of each supply is its mean over the six conversions of the convert
bench. On average a little charge flows back into the VCM source, so its power is slightly
negative.

Linearity and noise
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - DNL over codes 1 to 254, ramp of 64 hits a code (noise estimate)
     - +-0.5 LSB
     - -0.094 to 0.125 LSB
     - -0.094 to 0.078 LSB
     - -0.109 to 0.172 LSB
     - model
   * - Missing codes (noise estimate)
     - 0
     - 0
     - 0
     - 0
     - model
   * - SNDR, 94.97 kHz at -0.5 dBFS, 4096 samples (noise estimate)
     - 45 dB, 47 dB (stretch)
     - 49.0 dB
     - 48.6 dB
     - 48.9 dB
     - model
   * - Largest code difference, model (noise estimate) against transistors, five DC inputs
     - 1 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - model and extracted
   * - DNL of codes 15 and 127 from TOP's residue at each decision of the converter's own
       trial sequence, fast transistors at 125 C and 1.08 V
     - +-0.5 LSB
     - 
     - 
     - +0.037 and +0.068 LSB (at 1.08 V)
     - extracted
   * - DNL over codes 1 to 254 from the extracted cdac's weights
     - +-0.3 LSB (design budget)
     - -0.071 to 0.004 LSB
     - -0.093 to 0.006 LSB
     - -0.045 to 0.003 LSB
     - extracted
   * - Comparator noise at its input (estimate from .noise)
     - 600 uV (design budget)
     - 187 uV
     - 174 uV
     - 221 uV
     - extracted
   * - The same, referred to VIN through the attenuation on TOP
     - 
     - 284 uV
     - 262 uV
     - 339 uV
     - extracted

The model's DNL comes from a histogram of 64 hits a code, so its resolution is 1/64 of an LSB,
and most of the spread above is that counting noise with the comparator noise. The DNL from the
extracted weights has no such noise and shows the cdac alone, without the top switch on TOPL
(the layout description gives the boundary DNL with it). At the major transitions (codes 63,
127 and 191) the model reads -0.031, 0.000 and -0.031 LSB at tt. An ideal 8-bit quantiser gives
49.4 dB for the same sine, so the comparator noise estimate, the tracking delay and the DAC
weights together cost between 0.4 and 0.8 dB.

The model takes its parameters from simulations that the model bench runs at the same corner.

.. list-table:: Model parameters
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Input weight w_in (TOP step for VREF on the five sampling plates, VREF / 256)
     - 168.58
     - 170.03
     - 166.71
   * - Bit weights w7 and w3 (VREF / 256)
     - 84.30, 5.262
     - 85.02, 5.318
     - 83.36, 5.191
   * - Tracking delay over 0 to 0.9 V
     - 4.8 to 7.2 ns
     - 22.4 to 29.3 ns
     - 3.3 to 5.2 ns
   * - Comparator offset at its input (nominal devices)
     - -0.582 mV
     - -0.426 mV
     - -0.953 mV
   * - Comparator noise at its input (estimate from .noise)
     - 187 uV rms
     - 174 uV rms
     - 221 uV rms

The input weight is below 256 because the attenuation capacitor, the parasitic capacitance on
TOP and the comparator's input divide the charge at the comparator. The input and the DAC see
the same attenuation, so it changes only the size of an LSB at TOP (about 2.3 mV at tt), not
the code. The model bench takes every parameter from the extracted blocks at its corner, and
biases the comparator of its noise deck from the bias cell.

Reference and timing
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Reference within 1% of its final current after EN rises (worse of a cold start and a
       start after a 20 ns EN low pulse)
     - 1 us
     - 0.22 us
     - 0.33 us
     - 0.31 us
     - extracted
   * - The same, 20 mismatch samples
     - 1 us at tt
     - 0.13 to 0.26 us
     - 
     - 
     - extracted
   * - Reference current in a sense device on VBN, loaded by the comparator
     - 
     - 1.00 uA
     - 0.62 uA
     - 1.60 uA
     - extracted
   * - Reference current at the diode's own drain voltage
     - 
     - 0.66 uA
     - 0.42 uA
     - 1.11 uA
     - extracted
   * - VBN, and the comparator's supply current in reset (the preamplifier's tail)
     - 
     - 0.262 V, 6.4 uA
     - 0.326 V, 3.5 uA
     - 0.191 V, 11.8 uA
     - extracted
   * - Comparator decision time for half an LSB
     - 50 ns (design budget)
     - 0.54 ns
     - 0.88 ns
     - 0.43 ns
     - extracted
   * - Preamplifier gain
     - 5 (design budget)
     - 5.95
     - 5.35
     - 5.97 (5.43 at 1.08 V)
     - extracted

Sampling network
~~~~~~~~~~~~~~~~

These figures come from one testbench of the bottom-plate switches, the top switches and the
cdac, all extracted, driven through 1 kOhm, without the comparator on TOP. The limits are the
design budgets of the converter.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Sample error at F1 for the worst input steps
     - +-0.125 LSB
     - 0.0006 LSB
     - 0.00006 LSB
     - -0.047 LSB
     - extracted
   * - Spread of the tracking delay over 0 to 0.9 V
     - 20 ns
     - 2.5 ns
     - 6.9 ns
     - 1.9 ns
     - extracted
   * - Top-plate droop over eight decisions at 2 MHz, TOP at its lowest (0.138 V), sampling
       network without the comparator
     - +-0.25 LSB
     - -0.016 LSB
     - 0.0001 LSB
     - 0.133 LSB
     - extracted
   * - Recovery time constant of TOP from VCM + 0.45 V
     - 120 ns
     - 10 ns
     - 103 ns
     - 4 ns
     - extracted
   * - DNL at the 16-code boundaries, from the LSB-array weight with the TOPL top switch
     - +-0.3 LSB
     - 0.0007 LSB
     - -0.023 LSB
     - 0.030 LSB
     - extracted
   * - Charge that the TOP dip at R2 after a 0.85 V sample draws through the top switch
     - +-0.05 LSB
     - -0.013 LSB
     - -0.012 LSB
     - -0.016 LSB
     - extracted
   * - Change of the held sample for a -0.1 V input step between F1 and R2
     - +-0.125 LSB
     - -0.0003 LSB
     - 0 LSB
     - -0.0035 LSB
     - extracted

Clock and hold time
~~~~~~~~~~~~~~~~~~~

The sample is held on TOP from F1 until bit 0 is decided, eight clock cycles later (4 us at
2 MHz). The droop over that time is largest at ff_hot, where the top switch leaks most, and
it grows in proportion to the hold time. The sampling testbench measures it over 4 us with TOP
at its lowest level (after a 0.9 V sample), without the comparator, whose input adds to the
droop at ff_hot. Use the 2 MHz clock of the specification, and do not stop it during a
conversion: no longer hold than the 4 us of a conversion at 2 MHz has been measured.

Logic
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 50 20 20 10

   * - Figure
     - Limit
     - Result
     - Source
   * - Failures of the self-checking logic testbench, 233 conversions
     - 0
     - 0
     - model
   * - Unknown outputs after EN falls, before the first clock edge
     - 0
     - 0
     - model
   * - Worst setup and hold slack, slow and fast Liberty corners, 5% derate
     - 0 ns or more
     - 0.178 ns (hold, fast)
     - flow
   * - Routing, antenna and DRC violations of the filled block
     - 0
     - 0
     - flow

Linearity and spectrum
~~~~~~~~~~~~~~~~~~~~~~

.. image:: transfer_dnl.png
   :alt: transfer curve and DNL of the model from a ramp of 64 hits a code

.. image:: spectrum.png
   :alt: spectrum of the model's codes for a sine of 94.97 kHz at -0.5 dBFS

Both plots show the model at tt. The transfer curve is drawn from the transition levels of the
ramp histogram, in LSB of the mean code width, and the DNL from the same histogram. The
spectrum rests on the comparator noise estimate from .noise.

Reference start-up
~~~~~~~~~~~~~~~~~~

.. image:: startup.png
   :alt: reference current after EN rises at tt, ss_cold and ff_hot

The plot shows the current of a sense transistor on VBN in the startup testbench, in which the
extracted bias is loaded by the extracted comparator. The current settles within 1% in about
0.2 to 0.33 us at every corner, well before the first sample 1 us after EN. The current scales with the rppd
resistor and the temperature, which the comparator's gain and delay figures already include.

Area
----

Every analog block and the SAR logic are laid out. The core's top level, which places the
blocks and wires them together, is not drawn yet, so the total below is the sum of the parts
without that wiring.

.. list-table::
   :header-rows: 1
   :widths: 36 20 44

   * - Part
     - Area
     - Source
   * - cdac (96.2 um by 42.8 um)
     - 4116.5 um2
     - layout/cdac.tcl, ``signoff run signoff/cdac.toml``
   * - comparator (38.36 um by 44.33 um)
     - 1700.5 um2
     - layout/comparator.tcl, ``signoff run signoff/comparator.toml``
   * - bias (48.13 um by 23.43 um)
     - 1127.7 um2
     - layout/bias.tcl, ``signoff run signoff/bias.toml``
   * - nine bottom-plate switches (10.0 um by 12.65 um each, abutting in 90 um)
     - 1138.5 um2
     - layout/bpswitch.tcl, ``signoff run signoff/bpswitch.toml`` (126.5 um2 each)
   * - top switch and TOPL switch (7.55 um by 5.25 um each)
     - 79.3 um2
     - layout/topswitch.tcl and layout/toplswitch.tcl, ``signoff run signoff/topswitch.toml``
       and ``signoff run signoff/toplswitch.toml`` (39.6 um2 each)
   * - kit standard cells: the clock gate's inverter and NOR gate, and twelve buffers between
       the logic and the core
     - 121.6 um2
     - cell sizes of the kit's LEF
   * - SAR logic, placed and routed (101.2 um square)
     - 10243.5 um2
     - ``make flow``, of which 2431 um2 are cells
   * - Total of the parts
     - 18527.6 um2
     - sum of the above, without the wiring of the core's top level

Each area is the ``CELL.area_um2`` figure of its configuration in the .ci/run of commit
c828057, where each block is DRC clean and matches its schematic in LVS. doc/layout.rst shows
every block.

.. image:: cdac_layout.png
   :alt: cdac layout, MSB group on the left, bridge in the middle, LSB group on the right

.. image:: comparator_layout.png
   :alt: comparator layout

.. image:: bias_layout.png
   :alt: bias layout

.. image:: bpswitch_layout.png
   :alt: bottom-plate switch layout

.. image:: topswitch_layout.png
   :alt: top switch layout

.. image:: toplswitch_layout.png
   :alt: TOPL switch layout

Known limitations
-----------------

- The core's top level is not drawn. Each block is simulated from its own extracted layout, and
  the wires between the blocks are ideal except for a 15 fF estimate on the comparator clock.
- Hold VIN within 0.1 V of its sampled value from F1 until R2, as described under Input. A fall
  of 0.8 V in that window moved the held sample by -1.22 LSB at ff_hot and -0.012 LSB at tt in
  the inputstep testbench.
- The droop is measured only over the 4 us hold of a conversion at 2 MHz, and on the sampling
  network without the comparator on TOP (clock and hold time). Run the clock at 2 MHz.
- The comparator noise is an estimate from .noise, because ngspice has no periodic noise
  analysis. The SNDR figures rest on it.
- The routed SAR logic carries the PDK's fill up to its edge, so anything placed against it
  must keep the fill spacing rules to that edge.
