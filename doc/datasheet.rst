huesar8 datasheet
=================

huesar8 is an 8-bit, 200 kS/s successive-approximation ADC on IHP SG13G2, delivered as hard IP
for the housekeeping channel of a power-management chip. The channel wakes the converter,
converts a scaled rail or the die-temperature voltage over 0 to 0.9 V, and puts it back into
power-down. It runs from 1.08 to 1.32 V over -40 to 125 C, from a 0.9 V reference, a 0.45 V
common mode and a 2 MHz clock, and draws about 10 uW while converting at the typical corner.

The input is sampled onto the bottom plates of the MSB side of a split capacitor DAC while both
top plates are held at the common mode. The DAC then steps through the trial codes, and a
clocked comparator (a resistively loaded preamplifier and a StrongARM latch) compares the
MSB-side top plate with the common mode. The two 4-bit arrays are joined by a bridge capacitor,
sized from the extracted parasitics of the drawn DAC, which sets the weight of the LSB array. A
beta-multiplier reference biases the comparator and starts by itself when EN rises.

Where the figures come from
---------------------------

Every figure in this datasheet names its source and its run.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Source
     - Meaning
   * - extracted
     - Transistor-level ngspice simulation of the whole converter or a block, in which the cdac
       is the drawn layout extracted by Magic (capacitance only) and every other block is its
       schematic netlist with junction areas and estimated wire loads.
   * - schematic
     - Transistor-level ngspice simulation of blocks that are not drawn, from their schematic
       netlists.
   * - model
     - The real-number SystemVerilog model in Icarus around the SAR logic RTL. Its parameters
       (bit weights, tracking delay, comparator offset and noise) are simulated at the same
       corner, in the same run, on the extracted cdac and the schematic netlists.
   * - flow
     - The stock OpenROAD flow of the SAR logic on sg13g2_stdcell.

The converter, block and model figures come from ``signoff run signoff/huesar8.toml`` at
commit e8b329e, and the figures of the cdac alone from ``signoff run signoff/cdac.toml`` at the
same commit. The plots are drawn from the outputs of that run by ``make plots``
(``doc/plots.py``). A figure given for one corner was simulated at that corner only.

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
     - 0 LSB
     - extracted
   * - Codes for 0.45, 0.05, 0.85, 0.25 and 0.65 V
     - 
     - 127 14 241 71 184
     - 127 14 241 71 184
     - 128 14 241 71 184
     - extracted
   * - Error of the conversion started 1 us after EN (0.25 V)
     - +-2 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - extracted
   * - Analog supply, reference and common-mode power at 200 kS/s
     - 60 uW at tt
     - 10.5 uW
     - 
     - 
     - extracted
   * - Power-down current (VDDA, VREF and VCM)
     - 100 nA at tt, 1 uA at ff_hot (stretch)
     - 6.6 nA
     - 
     - 737 nA
     - extracted
   * - Input offset, untrimmed, 20 mismatch samples
     - +-20 mV at tt
     - -3.8 to 5.3 mV
     - 
     - 
     - extracted

The error at 0.45 V is -1 LSB at tt and ss_cold because 0.45 V lies exactly on the 127 to 128
transition, so the smallest offset below it gives 127. The offset figure is the 127 to 128
transition less 0.45 V, found by bisection on the MSB decision of the sampling network, cdac,
top switches, comparator and bias, with 20 fixed-seed mismatch draws.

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
     - -0.094 to 0.078 LSB
     - -0.078 to 0.062 LSB
     - -0.094 to 0.110 LSB
     - model
   * - Missing codes (noise estimate)
     - 0
     - 0
     - 0
     - 0
     - model
   * - SNDR, 94.97 kHz at -0.5 dBFS, 4096 samples (noise estimate)
     - 45 dB, 47 dB (stretch)
     - 49.3 dB
     - 48.3 dB
     - 49.2 dB
     - model
   * - Largest code difference, model (noise estimate) against transistors, five DC inputs
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 0 LSB
     - model and extracted
   * - DNL over codes 1 to 254 from the extracted cdac's weights
     - +-0.3 LSB (design budget)
     - -0.023 to 0.002 LSB
     - -0.045 to 0.003 LSB
     - -0.001 to 0.012 LSB
     - extracted
   * - Comparator noise at its input (estimate from .noise)
     - 600 uV (design budget)
     - 167 uV
     - 131 uV
     - 228 uV
     - schematic

The model's DNL comes from a histogram of 64 hits a code, so its resolution is 1/64 of an LSB,
and most of the spread above is that counting noise. The DNL from the extracted weights has no
such noise and shows the cdac alone. At the major transitions (codes 63, 127 and 191) the model
reads -0.031, -0.031 and +0.031 LSB at tt. An ideal 8-bit quantiser gives 49.4 dB for the same
sine, so the comparator noise estimate, the tracking delay and the DAC weights together cost
between 0.1 and 1.2 dB.

The model takes its parameters from simulations that the model bench runs at the same corner.

.. list-table:: Model parameters
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Input weight w_in (TOP step for VREF on the five sampling plates, VREF / 256)
     - 224.59
     - 227.27
     - 221.21
   * - Bit weights w7 and w3 (VREF / 256)
     - 112.30, 7.017
     - 113.64, 7.113
     - 110.61, 6.897
   * - Tracking delay over 0 to 0.9 V
     - 7.7 to 10.1 ns
     - 47.4 to 63.2 ns
     - 4.5 to 6.4 ns
   * - Comparator offset at its input (nominal devices)
     - -0.005 mV
     - -0.137 mV
     - 0.125 mV
   * - Comparator noise at its input (estimate from .noise)
     - 167 uV rms
     - 131 uV rms
     - 228 uV rms

The input weight is below 256 because the parasitic capacitance on TOP and the comparator's
input attenuate the charge at the comparator. The input and the DAC see the same attenuation,
so it changes only the size of an LSB at TOP, not the code.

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
     - 0.28 us
     - 0.26 us
     - 0.31 us
     - schematic
   * - The same, 20 mismatch samples
     - 1 us at tt
     - 0.24 to 0.30 us
     - 
     - 
     - schematic
   * - Reference current
     - 
     - 1.00 uA
     - 0.62 uA
     - 1.60 uA
     - schematic
   * - Comparator decision time for half an LSB
     - 50 ns (design budget)
     - 0.45 ns
     - 0.81 ns
     - 0.40 ns
     - schematic
   * - Preamplifier gain
     - 5 (design budget)
     - 7.35
     - 8.95
     - 5.72 (5.37 at 1.08 V)
     - schematic

Sampling network
~~~~~~~~~~~~~~~~

These figures come from one testbench of the bottom-plate switches, the top switches and the
extracted cdac, driven through 1 kOhm. The limits are the design budgets of the converter.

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
     - -0.004 LSB
     - -0.047 LSB
     - extracted
   * - Spread of the tracking delay over 0 to 0.9 V
     - 20 ns
     - 2.5 ns
     - 15.9 ns
     - 1.9 ns
     - extracted
   * - Top-plate droop over eight decisions, TOP at its lowest
     - +-0.25 LSB
     - -0.005 LSB
     - -0.003 LSB
     - 0.799 LSB (missed)
     - extracted
   * - Recovery time constant of TOP from VCM + 0.45 V
     - 120 ns
     - 14 ns
     - 110 ns
     - 5 ns
     - extracted
   * - Change of the held sample for a -0.1 V input step between F1 and R2
     - +-0.125 LSB
     - -0.002 LSB
     - -0.00004 LSB
     - -0.012 LSB
     - extracted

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
schematic bias is loaded by the comparator. The current settles within 1% in about 0.3 us at
every corner, well before the first sample 1 us after EN. The current scales with the rppd
resistor and the temperature, which the comparator's gain and delay figures already include.

Area
----

Only the cdac and the SAR logic are laid out in this release. The other blocks are given as
an estimate.

.. list-table::
   :header-rows: 1
   :widths: 36 20 44

   * - Part
     - Area
     - Source
   * - cdac, drawn (96.2 um by 42.8 um)
     - 4116.5 um2
     - layout/cdac.tcl, DRC clean and LVS matched in ``signoff run signoff/cdac.toml``
   * - SAR logic, placed and routed (101.2 um square)
     - 10243.5 um2
     - ``make flow``, of which 2431 um2 are cells
   * - bias, comparator, nine bottom-plate switches, two top switches and the kit buffers
     - about 4900 um2 (estimate)
     - device footprints summed from the schematics (1944 um2), times 2.5 for wells, guard
       rings and wiring
   * - Total
     - about 19300 um2 (estimate)
     - sum of the above

.. image:: cdac_layout.png
   :alt: cdac layout, MSB group on the left, bridge in the middle, LSB group on the right

Known limitations
-----------------

- The top-plate droop over the eight decisions misses its 0.25 LSB design budget at ff_hot
  (0.799 LSB), because the top switch's subthreshold current from VCM leaks into TOP at
  125 C. It moves every code by less than one LSB, and the converter still meets its DC rows at
  ff_hot, but the margin to the +-2 LSB row is smaller there.
- Hold VIN within 0.1 V of its sampled value from F1 until R2, as described under Input. A fall
  of 0.8 V in that window moved the held sample by 21 LSB at ff_hot in the inputstep testbench.
- The comparator noise is an estimate from .noise, because ngspice has no periodic noise
  analysis. The SNDR figures rest on it.
- The routed SAR logic carries the PDK's fill up to its edge, so anything placed against it
  must keep the fill spacing rules to that edge.
