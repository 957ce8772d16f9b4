SAR logic
=========

The SAR logic (``rtl/sar_logic.sv``) runs the conversion sequence, holds the trial code on the
DAC and loads DOUT. Its width is a parameter, ``WIDTH``: huesar8 uses the default of 8 and
huesar10 sets 10, which takes two sampling cycles and ten decision cycles. The 8-bit instance is
the same logic as before the parameter was added: with the src attributes left out, Yosys gives
the same netlist in the flow, and the flow's routed DEF is unchanged. The 8-bit logic is checked
in two ways. A self-checking testbench runs it in Icarus
inside the real-number model ``huesar8_model``, and the stock OpenROAD flow places and routes
it on sg13g2_stdcell for timing, DRC and the layout rules.

Testbench
---------

``tests/logic/sar_logic_tb.sv`` drives the model with a 2 MHz clock and reads the logic's
outputs through the model's hierarchy (``dut.smpt``, ``dut.smp``, ``dut.dec``, ``dut.dac``,
``dut.comp``). It keeps its own reference of the conversion sequence of the architecture
document: the first sampling cycle at the second rising edge after EN rises, SMP high in cycles
0 and 1, SMPT falling at F1 and rising at R0, DEC high in cycles 2 to 9, each trial bit kept
when COMP is high at the next rising edge, and DOUT loaded with DONE high for the cycle that
follows cycle 9. When EN falls, the reference returns at once to SMPT = 1, SMP = 0, DEC = 0,
DAC = 0, DONE = 0 and DOUT = 0.

Every output is compared with the reference 1 ns after each clock edge, and an output that
moves at any other time than a clock edge or EN falling is a failure. The code of every
conversion is also compared with floor(256 VIN / VREF) of the input at F1, clipped to 255 at
full scale. The cases are listed below.

.. list-table:: Cases of the logic testbench
   :header-rows: 1

   * - Case
     - What is driven
   * - Edge inputs
     - 0 V, 1 LSB (VREF / 256), mid-scale (VREF / 2), full scale (VREF) and 0 V again, back to
       back, with EN rising 1 ns after a rising edge
   * - Random inputs
     - 200 levels over 0 to 0.9 V from a fixed seed, back to back
   * - EN falling
     - in each of the ten cycles, once in the high and once in the low half of CLK, with the
       reset state checked 1 ns after EN falls and again two edges later, then a first
       conversion after EN rises
   * - EN rising just before an edge
     - EN rising 1 ns before a rising edge
   * - Short EN low pulse
     - 100 ns within one half of CLK, and 400 ns across a rising edge, during a conversion
   * - Short EN high pulse
     - 100 ns within one half of CLK, and 200 ns across a rising edge, from power-down, after
       which no conversion may start

After every rise of EN, the first DONE must come at the twelfth rising edge and its code must
be checked. The testbench prints each failure on a line that starts with FAIL, then the number
of conversions checked and the number of failures. The model reads
``tests/cases/model_ideal.params`` (no noise, no offset, no tracking delay).

``tests/logic/sar_logic_reset_tb.sv`` starts two copies of the logic with every register
unknown, one with CLK held low and EN falling from high, the other with CLK held high and EN
falling from unknown. It counts the output bits that are still unknown (x or z) 5 ns after EN
falls, before any clock edge, and prints that count.

``benches/logic.sh`` compiles and runs both testbenches (``make logic`` runs it alone) and prints
``failures`` and ``unknown_outputs``, the figures of the rows logic_bench and logic_reset. It
stops with an error when a testbench does not compile, when a simulation stops early, and when
a count is missing. ``signoff run signoff/huesar8.toml`` at commit e8b329e gives the results
below.

.. list-table:: Logic testbench results
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - failures, 233 conversions
     - 0
     - 0
   * - unknown_outputs, 40 output bits
     - 0
     - 0

The first runs of the testbench (at commit 5be1ec0) had two failures, both edge inputs that lie
exactly on a code transition: 1 LSB converted to 0 and mid-scale (0.45 V) to 127. The model's
comparator then kept a bit only when VIN was strictly above the trial level. It now keeps the bit
when VIN lies on the trial level, as floor(256 VIN / VREF) does, and the design notes record
the failure and the fix.

The 10-bit instance runs in huesar10's transistor testbenches through d_cosim with Verilator,
wrapped in ``rtl/sar_logic10_cosim.v`` as one input vector (CLK, EN, COMP) and one output vector
(SMPT, SMP, DEC, DONE, DAC[9:0], DOUT[9:0]). It has no self-checking testbench of its own yet,
because that testbench runs around the real-number model, which huesar10 does not have yet.

The planted fault ``tests/faults/sar_trial_bit_kept.patch`` keeps every trial bit whatever COMP
says, so every conversion ends at 255. The faults check of ``signoff run signoff/huesar8.toml`` at
commit e8b329e reports it caught by logic_bench, with 7385 failures in the patched copy against
none in the project.

Place and route
---------------

``flow/run_flow.sh`` runs the stock OpenROAD flow in ``$FLOW_HOME`` on the logic for the
platform ihp-sg13g2 with the settings of ``flow/config.mk``, up to the final GDS. It then fills
that GDS with the kit's density fill (``flow/fill.py``) and runs the platform's KLayout DRC deck
on the filled GDS. Its work folder is ``build/flow``, which the script empties first, so nothing
is written in ``$FLOW_HOME``. ``make flow`` runs it (it is part of ``make build``), with two
threads. The filled GDS, ``build/flow/results/ihp-sg13g2/sar_logic/base/6_filled.gds``, is the
layout of the routed logic, and ``make rules-logic`` reads it too.

.. list-table:: Flow settings
   :header-rows: 1

   * - Setting
     - Value
   * - Clock
     - 500 ns (2 MHz) on clk
   * - Corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of sg13g2_stdcell
   * - Derate
     - 0.95 early, 1.05 late (``set_timing_derate`` in ``flow/constraint.sdc``)
   * - Hold margin
     - 0.1 ns in repair
   * - COMP
     - settled within 100 ns of the falling edge
   * - Outputs
     - 100 ns before the next rising edge, 10 fF load
   * - EN
     - untimed, because it resets every register at once and is released through the
       synchroniser
   * - Clock tree
     - clusters of 8 at most (the Liberty fanout limit), buffer distance 100 um
   * - Tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
   * - Fill cells
     - fill_1 and fill_2 only (no decap cells)
   * - Density fill
     - the kit's fill macros after the flow (the flow's own metal fill is off)

Density fill
------------

The platform's DRC deck asks for a global density on the block of 35 to 55% Activ, at least
15% GatPoly, 35 to 60% on each of Metal1 to Metal5 and 25 to 70% on TopMetal1 and TopMetal2.
The routed cells and wires alone stay far below the lower limits, so the block is filled with
the kit's own fill macros (``sg13g2_filler_ActGatP.lym``, ``sg13g2_filler_Metal.lym`` and
``sg13g2_filler_TopMetal.lym`` in ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/macros``).
They place fill on the filler datatype (22) and keep it away from cells and wires by the kit's
fill rules, for example metal fill 0.42 um from metal and Activ fill 1.1 um from GatPoly and
contacts.

The macros fill only inside the holes of an EdgeSeal ring (layer 39/0), which a block has not
got. ``flow/fill.py`` therefore draws a temporary ring whose hole is exactly the die, runs the
three macros on the routed GDS, deletes the ring and writes ``6_filled.gds``. It stops if the
block already holds EdgeSeal shapes or if any fill lies outside the die. You can run it by hand
with ``klayout -zz -r flow/fill.py -rd out_gds=FILLED.gds ROUTED.gds``.

The metal macro asks for the space between its fill squares in a dialog, with 0.42 um
(M1Fil.b to M5Fil.b) as the lower bound, and uses 1.5 um on Metal1 and Metal2 and 2.0 um above
in batch mode. With those spaces Metal1 to Metal5 reach only 19 to 30%, so ``flow/fill.py``
sets 0.42 um on Metal1 to Metal3 and 1.0 um on Metal4 and Metal5. The almost empty Metal4 and
Metal5 would reach 64 to 65% at 0.42 um, above the 60% maximum. The Activ, GatPoly and top
metal fill are the macros' own and have no setting.

Fill squares reach the die edge, so whatever is placed against the block must keep the kit's
fill spacing to its edge. The slacks below come from the flow's own extraction before the fill,
and the floating fill is not in them.

Results
-------

A hook after the final report (``flow/corner_slack.tcl``) writes the worst setup and hold slack
of each corner to ``6_corner_slack.rpt``. ``benches/flow.py`` reads that report, the detailed
routing and antenna counts of the route step, the items of the KLayout report on the filled GDS
(``6_filled_drc.lyrdb``) and the die area, and prints ``slack_ns`` (the worst of the four
slacks), ``violations`` (detailed routing DRC, antenna nets and KLayout DRC items added up) and
``area_um2``. It stops with an error when a report or a number is missing, or when the KLayout
report is older than the filled GDS. ``make flow`` and ``signoff sim signoff/huesar8.toml flow``
at commit ee2036e give the results below.

.. list-table:: Flow results
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Setup slack
     - 149.098 ns
     - 149.630 ns
   * - Hold slack
     - 0.432 ns
     - 0.178 ns

The die is 101.2 um square (10243.5 um2, 2431 um2 of cells). Detailed routing ends with no DRC
violation and no antenna violation, and the platform's KLayout deck reports no item on the
filled GDS, so ``violations`` is 0. ``flow/fill.py`` prints the densities below, and the kit's
own density run gives the same figures to 0.1%.

.. list-table:: Global densities of the routed logic (make flow at commit ee2036e)
   :header-rows: 1

   * - Layer
     - Cells and wires
     - With the kit fill
     - Limit
   * - Activ
     - 13.5%
     - 36.5%
     - 35 to 55%
   * - GatPoly
     - 7.6%
     - 21.5%
     - at least 15%
   * - Metal1
     - 14.2%
     - 44.4%
     - 35 to 60%
   * - Metal2
     - 4.4%
     - 43.2%
     - 35 to 60%
   * - Metal3
     - 3.1%
     - 48.4%
     - 35 to 60%
   * - Metal4
     - 0.6%
     - 44.7%
     - 35 to 60%
   * - Metal5
     - 1.3%
     - 45.1%
     - 35 to 60%
   * - TopMetal1
     - 21.8%
     - 32.1%
     - 25 to 70%
   * - TopMetal2
     - 22.2%
     - 33.9%
     - 25 to 70%

Note that Activ passes by only 1.5%. The kit keeps Activ fill 1.1 um from GatPoly and
contacts and 1 um from NWell edges, so none of it fits in the rows of cells, and all of it lies
in the margin between the rows (65.8 um by 64.3 um) and the die edge. That margin is 59% of
the die. A larger block at the same utilisation has a smaller share of margin and can fall
below 35%.

Beside the flow, the kit's full DRC (``python3
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=6_filled.gds
--topcell=sar_logic --mp=1 --density_thr=1``) and the platform's larger deck
(``sg13g2_maximal.lydrc``) were run once on the filled GDS of that run, and neither found a
violation. On the unfilled GDS the kit's DRC found only the nine global density rules AFil.g,
GFil.g, M1.j to M5.j, TM1.c and TM2.c.

The flow with the fill took 80 s of wall time and 95 s of CPU time (``make flow`` at commit
ee2036e, two threads). The fill and the DRC of the filled GDS take about 5 s each of that.
