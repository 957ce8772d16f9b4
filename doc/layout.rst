Layout of the analog core
=========================

Every analog block of huesar8 is drawn: the split DAC (cdac), the comparator, the bias, the
bottom-plate switch (bpswitch), the top switch on TOP (topswitch) and the top switch on TOPL
(toplswitch). Each is drawn by one short Magic Tcl script in ``layout/``, from kit devices made by
the kit's generators (``sg13g2::...``) and plain Magic paint, with the matching that the block
needs and no general router. The painting procedures that the scripts share (a rectangle, a
rectangle centred on a point, a port label and a subcell placed on a point) are in
``layout/paint.tcl``. ``make layout`` runs each script in a folder of its own,
``build/layout/CELL/``, adds the EXTBlock marks that Magic leaves off its rppd resistor bodies
(``layout/resistor_marks.py``) and copies the result to ``build/layout/CELL.gds``. ``make
layout-CELL`` draws one block. Each build starts from an empty folder, because Magic would
otherwise read back the cells of the previous run.

``signoff/huesar8.toml`` gives all six blocks their layout, so every converter bench, the model
bench and the planted faults simulate them as ``signoff`` extracts them (capacitance only). The
inverter and NOR gate of the core's clock gate and the buffers between the logic and the core
are kit standard cells, simulated from the kit's own layout, extracted the same way. Each block
also has a configuration of kind analog, which judges its DRC with the kit's KLayout decks, its
LVS against the schematic, its extracted wiring and one row on the block alone at tt, ss_cold
and ff_hot.

.. list-table:: Drawn blocks (``signoff run`` of each configuration in the .ci/run of commit c828057)
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Configuration
     - Own row on the block alone
     - Planted layout fault
   * - cdac
     - 96.2 um by 42.8 um
     - 4116.5 um2
     - signoff/cdac.toml
     - cdac_dnl, DNL from the extracted weights
     - cdac_b3_strapped, caught by lvs
   * - comparator
     - 38.36 um by 44.33 um
     - 1700.5 um2
     - signoff/comparator.toml
     - block_decisions, wrong decisions of the extracted comparator
     - comparator_gates_crossed, caught by lvs
   * - bias
     - 48.13 um by 23.43 um
     - 1127.7 um2
     - signoff/bias.toml
     - bias_startup, start-up time on a fixed tail load
     - bias_startup_open (an open start-up branch in the layout), caught by spec
   * - bpswitch (nine instances)
     - 10.0 um by 12.65 um
     - 126.5 um2
     - signoff/bpswitch.toml
     - bpswitch_settling, settling of one plate of 16 units
     - none
   * - topswitch (on TOP)
     - 7.55 um by 5.25 um
     - 39.6 um2
     - signoff/topswitch.toml
     - topswitch_droop, droop of a fixed capacitor held at TOP's lowest level
     - none
   * - toplswitch (on TOPL)
     - 7.55 um by 5.25 um
     - 39.6 um2
     - signoff/toplswitch.toml
     - toplswitch_droop, charge lost by a fixed capacitor held at TOPL's highest level
     - none

The areas are the ``CELL.area_um2`` figures of ``signoff``. Each configuration ended in SIGNOFF
PASS: the kit's decks found no DRC error, and LVS matched every block to its schematic.

.. image:: cdac_layout.png
   :alt: cdac layout, MSB group on the left, bridge in the middle, LSB group on the right

.. image:: comparator_layout.png
   :alt: comparator layout, tail and input pair at the bottom, load strips in the middle, StrongARM and output logic at the top

.. image:: bias_layout.png
   :alt: bias layout, resistor serpentine at the bottom, NMOS row, PMOS row at the top

.. image:: bpswitch_layout.png
   :alt: bottom-plate switch layout, two halves about the VSS rail

.. image:: topswitch_layout.png
   :alt: top switch layout, NMOS row at the bottom, PMOS row at the top

.. image:: toplswitch_layout.png
   :alt: TOPL switch layout, the top switch without the PMOS helper

The pictures are made by ``make plots`` (``doc/plots.py``) from the layouts of the .ci/run of
commit c828057. The cdac picture shows Activ in grey (the substrate tie ring along the edge),
Metal3 in blue, Metal4 in green, Metal5 as orange outlines, MIM in red and TopMetal1 in purple. The
small green squares along its edge are the Metal4 pads of the tie ring's via stacks. The other five
show NWell in khaki, Activ in green, GatPoly in red, the rppd resistor bodies in pink, Metal1 in
blue, Metal2 in orange, Metal3 in purple and Metal4 in teal. Metal5 and the layers above it are
left out of those five, so the VREF bus of the bpswitch does not show.

Split DAC
---------

Floorplan
~~~~~~~~~

A unit is a 5.6 um square MIM (about 48 fF) on a 6.8 um Metal5 bottom plate, placed on a
7.2 um pitch. The MSB group (TOP) lies on the left and the LSB group (TOPL) on the right. Each
group is a 4 x 4 core in the common-centroid placement below, inside a ring of dummy units.
S is the sampling unit BS in the MSB group and the termination unit, tied to VSS, in the LSB
group. The digits are unit weights, so 8 4 2 1 stand for B7 B6 B5 B4 in the MSB group and for
B3 B2 B1 B0 in the LSB group.

::

    4 8 2 8
    8 4 8 1
    S 8 4 8
    8 2 8 4

Both plates of every dummy are on VSS. The dummy bottom plates are joined into one Metal5
band around each core, and their top plates are joined on TopMetal1 and tied down to the band
through a TopVia1 in every gap. The north row of the MSB ring is the exception: its six units
are the attenuation capacitor Catt, with their bottom plates in the VSS band and their top
plates joined along the row on TopMetal1 and to the core mesh by one bar above each core
column, so they sit on TOP. They are drawn exactly like the dummies, so the core sees the same
ring on all four sides, and the cell did not grow for them. The two rings are joined across the
channel on Metal5 along the top and bottom rows, and on TopMetal1 along the bottom row only,
because the MSB ring's north row carries TOP. Each ring has one open place, in the row of S on
the side that faces the other group, through which the top plate leaves. The schematic has one
shorted device for each of the 32 dummies, so the device count of the layout and the schematic
agree. LVS drops shorted dummies either way.

The core top plates are meshed on TopMetal1 by a 1.64 um bar between every pair of
neighbouring units. A unit at a corner of the core has two bars, one on an edge three, and an
inner unit four. In this placement the units of every bit have three bars on average, so a
coupling that grows with the number of bars scales with the bit weight. The four bars up to
the Catt row add one bar to each unit of the core's north row (4 8 2 8), so B6, B5 and two of
the B7 units carry one bar more than the rest. B5 has one unit of its two there, which is
why its excess coupling to TOP is the largest (see below).
TOP leaves the MSB core eastwards on TopMetal1 and drops through a TopVia1 onto a Metal5 tab
of the bridge bottom plate. The bridge top plate is on TOPL, and TOPL runs west on TopMetal1
from the bridge into the LSB core. TOP and TOPL meet only end to end at the bridge, 1.64 um
apart, and never run side by side. Each group is closed by its ring of VSS on TopMetal1 and
Metal5, so no TOPL wire enters the MSB group.

Each bottom plate is reached from below by a Via4 from a Metal4 track. Every core column has
one track for each net in it, offset from the column centre, so no track lies under a
TopMetal1 bar of the mesh. The tracks run south to one Metal3 bus for each net under the bottom
row of the ring, where the Metal5 band shields them from the top plates. The tracks of a group
never leave it, and the termination unit is tied up into the dummy band by its own track.

The substrate under the array is tied to VSS by one ring of P+ substrate contacts (Magic's
``psd`` and ``psc``, drawn as Activ with pSD, Cont and Metal1) around the whole cell. The ring
lies under the outer edge of the dummy band, 0.45 um inside the cell edge, so the cell does not
grow. Its Activ is 0.7 um wide with a continuous row of contacts, which keeps every part of it
well within the 6 um of LU.d1. Via stacks from Metal1 to Metal5 join the ring to the dummy band
under every outer dummy of the west, north and east sides and in the channel. On the south side,
where the Metal3 buses run, they are placed only under the two dummies next to the channel and
in the channel. The cell holds no N+ diffusion, so no tie is needed for LU.b.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - TOP
     - TopMetal1
     - line between the MSB ring and the bridge tab
   * - TOPL
     - TopMetal1
     - line between the bridge and the LSB ring
   * - B7, B6, B5, B4, BS
     - Metal3
     - west end of each bus under the MSB group
   * - B3, B2, B1, B0
     - Metal3
     - west end of each bus under the LSB group
   * - VSS
     - Metal5
     - band across the channel along the bottom row

The cell measures 96.2 um by 42.8 um. In ``signoff run signoff/cdac.toml`` in the .ci/run of
commit c828057, the kit's KLayout decks find no DRC error (the latch-up, pSD and contact rules
included), LVS matches the schematic with 71 devices and 12 ports (32 core units, the bridge,
six Catt units and 32 dummies), and the area is 4116.5 um2 (``cdac.area_um2``).

Extracted couplings
~~~~~~~~~~~~~~~~~~~

The figures below are from ``benches/cdac_coupling.py``, which reads the extracted netlist in
``signoff run signoff/cdac.toml`` in the .ci/run of commit c828057. The wiring capacitors of a
C-only extraction are the same at every corner. With the tie ring the extracted substrate is
VSS. The script stops with an error if the netlist still holds a substrate node of its own
(``untied_substrate``), because the rows would then miss every coupling that passes through
that node.

.. list-table:: Couplings against the budgets of the architecture
   :header-rows: 1

   * - Coupling
     - Budget
     - Extracted
   * - TOPL to TOP besides the bridge (Cx)
     - 0.3 fF
     - 0.65 fF, of which about 0.39 fF is the bridge's own plate fringe (see below)
   * - each of B3..B0 to TOP
     - 0.1 fF
     - 0 fF (no capacitor between those nets)
   * - TOPL to VSS (CpL)
     - any
     - 11.54 fF
   * - TOP to VSS (CpM), besides the Catt units
     - any
     - 17.27 fF
   * - each of B7..B4 and BS to TOP
     - 0.1 fF, or the same for every unit
     - 0.748 to 0.823 fF per unit, each bit within -0.044 to +0.061 fF of its unit count
       times the mean

Magic extracts a fringe capacitor of about 0.75 fF between the plates of every unit, beside
the cap_cmim device, so the extracted and schematic MIM values differ. On the MSB side this
fringe and the mesh bars over the bottom plates make the whole bottom-plate coupling to TOP:
B7 has 6.354 fF, B6 3.170 fF, B5 1.646 fF, B4 0.757 fF and BS 0.748 fF. The units with a bar
up to the Catt row carry a little more (B5 0.823 fF a unit, half of its units being there),
and B4 and BS, whose units lie inside the core, a little less. Each bit stays within 0.1 fF of
its unit count times the mean (row ``msb_coupling``), about 0.02 LSB, so the coupling changes
mostly the gain. The Catt units' own plate fringe (about 0.75 fF each) and the Catt row's
TopMetal1 with its four bars add about 5.8 fF to CpM against the layout without Catt
(11.44 fF). The bridge carries the same kind of fringe as a unit. A lone
cap_cmim of the bridge's size extracted in the same way has about 0.39 fF between its plates,
which leaves about 0.26 fF of Cx to the wiring (TOP ending 1.64 um from the TOPL pad, and TOPL
crossing the edge of the bridge bottom plate). Cx is counted in the bridge size, and only the
part of it that does not track the MIM moves the DNL over the corners. The termination unit's
own fringe (0.75 fF) is part of CpL as printed.

Bridge and DNL
~~~~~~~~~~~~~~

The bridge is one cap_cmim, 5.85 um square (about 52.3 fF in the kit model at tt), bottom plate
on TOP. It is sized from the extracted netlist by

::

    Cb = (16 Cu + CpL) / 15 - Cx - C(B3..B0 to TOP)

with Cu = 48.7 fF (47.9 fF of the model and 0.75 fF of fringe), CpL the 11.5 fF of wiring and
the capacitance of the TOPL top switch, Cx = 0.65 fF and no B3..B0 coupling. It was 5.84 um
while the top switch was a schematic with a 0.6 um TOP-side device. The fourth droop attempt
doubled that device and its dummies, and the drawn switch brought its own wiring, so the bridge
was resized to 5.85 um for the extracted switch (design notes). The cdac alone, without the top
switch on TOPL, therefore reads -0.044 to -0.093 LSB at the 16-code boundaries, and the
converter, with the switch, -0.023 to +0.030 LSB (below).

``benches/cdac_weights.sp`` steps each bottom plate of the extracted cdac by VREF and takes
its weight from the step on TOP. A code k has its threshold at the sum of its bit weights times
VREF, and the DNL of codes 1 to 254 is taken from those thresholds with the input weight
(B7..B4 and BS) as full scale. The row ``cdac_dnl`` of ``signoff/cdac.toml`` allows -0.3 to
0.3 LSB. The figures are from ``signoff run signoff/cdac.toml`` in the .ci/run of commit
c828057.

.. list-table:: Weights and DNL of the cdac alone
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - DNL, smallest to largest (LSB)
     - -0.071 to 0.004
     - -0.093 to 0.006
     - -0.045 to 0.003
   * - DNL at the 16-code boundaries (LSB)
     - -0.071
     - -0.093
     - -0.044
   * - B7, B6, B5, B4, BS (LSB)
     - 128.005, 64.001, 32.020, 15.988, 15.986
     - 128.005, 64.000, 32.018, 15.989, 15.987
     - 128.006, 64.001, 32.022, 15.987, 15.984
   * - B3, B2, B1, B0 (LSB)
     - 8.032, 4.016, 2.008, 1.004
     - 8.044, 4.022, 2.011, 1.005
     - 8.017, 4.009, 2.004, 1.002
   * - Gain, TOP step over bottom-plate step of the input weight
     - 0.6874
     - 0.6881
     - 0.6866

The gain is 0.69, against 0.93 before Catt: the six Catt units and CpM divide every step on TOP
alike. With the top switches and the bottom-plate switches in place, the sampling bench gives a
16-code boundary DNL of +0.0007 LSB at tt, -0.023 LSB at ss_cold and +0.030 LSB at ff_hot (row
``bridge_weight`` of ``signoff run signoff/huesar8.toml`` in the .ci/run of commit c828057). The
MIM units move by up to 10% over the corners while CpL and Cx do not, which is why the boundary DNL
moves by about 0.05 LSB from ss_cold to ff_hot.

Rebuilding and checking
~~~~~~~~~~~~~~~~~~~~~~~

After a change to the script, run ``make layout-cdac`` and then ``signoff run signoff/cdac.toml``,
which judges DRC with the kit's KLayout decks, LVS against ``cells/cdac.sch``, the DNL row at
the three corners, the two coupling rows and the planted fault. The schematic is typed out by
``python3 cells/cdac_sch.py``, which reads the bridge side from ``layout/cdac.tcl``, so run it
and commit ``cells/cdac.sch`` whenever the bridge changes. ``signoff extract signoff/cdac.toml
cdac`` writes ``build/extracted/cdac.spice`` in seconds while you iterate on the bridge.

The planted fault ``tests/faults/cdac_b3_strapped.patch`` takes the via from one B3 unit to
its track and straps that unit's bottom plate to the dummy band on VSS. LVS then finds seven
units on B3 and a TOPL to VSS capacitor that the schematic lacks, and the run reports the fault
as caught by lvs. Exchanging a unit with a dummy would not be caught, because every net keeps
the same devices.

Comparator
----------

The comparator is drawn by ``layout/comparator.tcl`` about one vertical axis, in five bands
from the bottom up.

- The tail: ten 2 um by 2 um NMOS units on VBN in one row, with a dummy unit at each end tied
  to VSS.
- The input pair: M1 and M2 split into two 5 um by 1 um fingers each, placed A B B A in one row
  with one gate direction and a dummy finger at each end. The right half is mirrored, so each
  device has one finger of each current direction. PREN and PREP run over the same span on
  their own tracks out to the risers, and a ring of substrate ties closes the preamplifier.
- The loads: 22 rppd strips of 0.5 um by 17.5 um, 0.75 um apart, in one tie ring. The outer
  two are dummies tied to VSS. R1 chains ten strips from strip 19 down to strip 1 and R2 ten
  strips from strip 2 up to strip 20, so the two loads interleave and meet the same gradient.
  The links run on Metal2 at an inner or outer level, so that the two chains can cross.
- The StrongARM: mirror-symmetric about the axis, the clock tail on the axis, each latch PMOS
  standing over its latch NMOS on one gate line, and the CLKC track between the LATN and LATP
  tracks, so the clock edge couples into both alike.
- The output logic: two inverters and a NAND on each side, the NAND outputs crossing over on
  Metal4, under one n-well tapped to VDD along the top.

.. list-table:: Comparator ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - INP, INN
     - Metal2
     - west ends of the input pair's gate lines
   * - VBN
     - Metal2
     - the tail's gate line, at its west end
   * - CLKC
     - Metal2
     - the clock track between the latch halves
   * - OUT
     - Metal4
     - on the SR latch's crossing line above the StrongARM, east of the axis
   * - VDD, VSS
     - Metal1
     - n-well tap along the top, substrate tie row along the bottom

LVS matches 41 devices and 7 ports. The planted fault
``tests/faults/comparator_gates_crossed.patch`` gives the StrongARM input devices M3 and M4
each other's gate net, so that PREN and PREP cross. LVS finds the nets wired differently and the
run reports the fault as caught by lvs.

Bias
----

``layout/bias.tcl`` draws the beta-multiplier reference in rows from the bottom up: a substrate
tie ring, the resistor, the VSS rail, the NMOS row, the channel of buses, the PMOS row and the
VDD rail.

- The NMOS row holds MKD1, a dummy, MN2a, MN2b, MN1, MN2c, MN2d, a dummy and MKD2 on a 3.2 um
  pitch. The K array MN2a..d lies two units on each side of the diode MN1 (A A B A A), so the
  array and the diode share one centroid. MKD1 and MKD2 are the two start-up detectors. Each
  dummy has its columns and its gate tied to VSS.
- The PMOS row holds the mirror MP1 and MP2 interdigitated as A B B A, then the start-up and
  power-down devices.
- The rppd resistor is one serpentine of five legs of 37.645 um, 0.74 um apart, with a dummy
  strip on each side tied to VSS. The script paints it, because the kit's generator failed to
  draw a serpentine (design notes).
- The drains, sources and gates drop on Metal2 to buses on Metal3 in the channel between the
  rows. VBN and EN leave on the east edge.

.. list-table:: Bias ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VBN, EN
     - Metal3
     - east edge
   * - VDD
     - Metal1
     - rail along the top
   * - VSS
     - Metal1
     - rail under the NMOS row, joined to the tie ring

LVS matches 21 devices and 4 ports. The planted fault ``tests/faults/bias_startup_open.patch``
opens the start-up branch in the schematic and the layout alike, and the fault build redraws the
bias. The extracted bias then takes 8.45 us to start at tt and does not start within the 10 us
of the run at ss_cold, and the run reports the fault as caught by the row bias_startup. At
ff_hot it starts in 0.53 us, because 150 nA of K-branch leakage starts the loop by itself; that
miss stands in signoff/pending.

Bottom-plate switch
-------------------

The nine bottom-plate switches share one cell, drawn once by ``layout/bpswitch.tcl``. From
south to north it has a VDD rail, a PMOS row, a channel, an NMOS row, the VSS rail, an NMOS row,
a channel, a PMOS row and a second VDD rail. The north half holds the SMP inverter, the NOR3
and inverter that drive the sampling gate, the NAND2 of the VREF drive, and the two switches of
the plate: the VREF PMOS above the VSS NMOS, and the sampling transmission gate. The south half
holds the rest of the decoding: a NOR3, a NAND3 and three inverters. Each net has its own
Metal1 track in a channel.

BOT leaves on Metal2 at the north edge, which faces the cdac. VIN runs on Metal4 and VREF on
Metal5 across the whole cell, and the rails run edge to edge on Metal1, so nine cells abut side
by side in 90 um and share their buses. SMP and D leave on the south edge in Metal3, towards
the logic. LVS matches 36 devices and 7 ports.

.. list-table:: Bottom-plate switch ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - BOT
     - Metal2
     - north edge
   * - VIN
     - Metal4
     - bus from the west edge to the east edge
   * - VREF
     - Metal5
     - bus from the west edge to the east edge
   * - SMP, D
     - Metal3
     - south edge
   * - VDD, VSS
     - Metal1
     - rails from the west edge to the east edge

Top switch
----------

``layout/topswitch.tcl`` draws the top switch in two rows. The NMOS row holds the four
0.15 um dummies of the TOP side, MN1 (1.2 um) on TOP, MN2 (1.8 um) on VCM, the 0.9 um dummy
of the VCM side and the inverter's NMOS. MN1 and MN2 are single fingers, as in the schematic
(design notes). The PMOS row holds the helper above MN1 and the inverter's PMOS. TOP joins the
dummy diffusions and MN1's drain beyond the ends of the dummy poly, so no TOP metal lies over a
dummy gate, and it leaves on Metal2 at the west edge, the side that faces the cdac. The cell has
no bottom-plate wire. LVS matches 10 devices and 5 ports.

The TOPL switch, toplswitch, is the same drawing without the PMOS helper and its wires, with
its plate port named TOPL. ``layout/toplswitch.tcl`` sets the cell name, the port and the
helper off, and runs ``layout/topswitch.tcl``, which names every subcell after the cell it
draws. The helper is left out because TOPL rises to about 1.25 V in the last decisions, above
a 1.08 V supply, where a PMOS with its gate and n-well at VDD conducts toward VCM (design
notes). The outline and ports are those of the top switch, and LVS matches 9 devices and 5
ports.

.. list-table:: Top switch ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - TOP (topswitch), TOPL (toplswitch)
     - Metal2
     - west edge
   * - VCM
     - Metal2
     - beside the VCM dummy
   * - SMPT
     - Metal1
     - east edge
   * - VDD, VSS
     - Metal1
     - rails along the north and south edges

Extracted wiring and the blocks' own rows
-----------------------------------------

``benches/wiring.py`` reads the extracted netlist of one block, through the same small module
(``benches/extracted.py``) as the cdac coupling script, and sums every extracted capacitor on
each net that the architecture's budget names. It stops with an error when the netlist is
missing, garbled or lacks the block or one of its nets, or when the substrate is a node of its
own. ``tests/test_wiring.py`` runs it on a small netlist in ``tests/cases/`` whose loads are
known. The wiring of a C-only extraction is the same at every corner, so each row runs at tt.
The figures are from the block configurations in the .ci/run of commit c828057.

.. list-table:: Extracted wiring against the budgets of the architecture
   :header-rows: 1

   * - Net
     - Row
     - Budget
     - Extracted
   * - PREN, PREP (comparator)
     - pren_load, prep_load
     - 10 fF each
     - 6.77 fF, 6.53 fF
   * - PREN less PREP
     - pre_imbalance
     - +-0.5 fF
     - 0.24 fF
   * - INN (TOP in the converter), besides the gate
     - inn_load
     - 5 fF
     - 2.48 fF
   * - VBN (bias)
     - vbn_load
     - 50 fF
     - 16.7 fF
   * - BOT (bpswitch)
     - bot_load
     - 2 fF
     - 1.26 fF
   * - TOP (topswitch)
     - top_load
     - 2 fF
     - 1.05 fF
   * - TOPL (toplswitch)
     - topl_load
     - 2 fF
     - 0.80 fF

Each block has one row on itself alone, simulated from its extracted layout at the three
corners, in the same .ci/run.

.. list-table:: Own rows of the drawn blocks
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - block_decisions: wrong decisions of the comparator over large and half-LSB inputs of
       alternating sign, biased at the bias cell's VBN of each corner
     - 0
     - 0
     - 0
     - 0
   * - bias_startup: reference current within 1% after EN rises and after a 20 ns EN low
       pulse, loaded by ten stand-in tail gates
     - 1 us
     - 0.246 us
     - 0.312 us
     - 0.302 us
   * - bpswitch_settling: error of a 774 fF plate (16 units) at the end of the 750 ns window
       through one bpswitch and 1 kOhm, worst of the 0 to 0.85 V and 0.85 to 0.05 V steps
     - +-0.125 LSB
     - 0.0003 LSB
     - -0.00003 LSB
     - -0.0065 LSB
   * - topswitch_droop: change of a 1.13 pF capacitor held at 0.137 V (TOP's lowest level with
       Catt) through one top switch over 4 us, referred to VIN
     - +-0.25 LSB
     - 0.0025 LSB
     - 0.0002 LSB
     - 0.159 LSB
   * - toplswitch_droop: charge that a 0.81 pF capacitor held at 1.25 V (TOPL's highest level)
       loses through one TOPL switch in 4 us, referred to VIN
     - +-0.25 LSB
     - -0.0001 LSB
     - -0.00002 LSB
     - -0.0015 LSB (also at 1.08 V)

The top switch's row starts its capacitor at 0.137 V, TOP's lowest level with Catt, because a
capacitor at the 0.03 V of the design without Catt would read about 0.8 LSB through the same
switch and could not show the fix. It reads a little more than the converter's top_droop
(0.133 LSB at ff_hot), because its fixed capacitor leaves out the rest of the converter.

The TOPL switch's row holds its capacitor at 1.25 V, the highest TOPL of the trialdnl testbench
at ff_hot and 1.08 V, and runs again at ff_hot with VDD at 1.08 V
(toplswitch_droop_low_supply), where TOPL lies above VDD. There a PMOS helper with its gate and
n-well at VDD would drain the capacitor. The TOPL switch has no such helper, and its row reads
the same at both supplies.

In the converter
----------------

``signoff/huesar8.toml`` gives every drawn block its layout, so every converter bench, the model
bench and the planted faults simulate all six blocks extracted, with the kit standard cells of
the clock gate and the logic buffers extracted from the kit's layout. Only the wiring between
the blocks is a SPICE netlist, with one wire estimate (15 fF on CLKC). In the .ci/run of commit
c828057 the convert bench gives the codes below at every corner.

.. list-table:: Convert bench with every block extracted
   :header-rows: 1

   * - Corner
     - Codes for 0.25, 0.45, 0.05, 0.85, 0.25, 0.65 V
     - Largest error
     - Analog power
     - Lowest TOP, TOPL
   * - tt
     - 70, 127, 13, 241, 70, 184
     - -1 LSB
     - 10.48 uW
     - 0.058 V, 0.402 V
   * - ss_cold
     - 70, 127, 13, 241, 70, 184
     - -1 LSB
     - 5.69 uW
     - 0.057 V, 0.418 V
   * - ff_hot
     - 70, 127, 13, 241, 70, 184
     - -1 LSB
     - 20.43 uW
     - 0.069 V, 0.377 V

The ideal codes are 71, 128, 14, 241, 71 and 184. 0.45 V lies exactly on the 127 to 128
transition, and 0.25 V and 0.05 V lie 0.11 LSB and 0.22 LSB above a transition. The
converter's transitions lie a fraction of an LSB above the ideal ones: the MSB transition that
the model bench finds on the transistors lies 0.90 mV (tt), 0.66 mV (ss_cold) and 1.49 mV
(ff_hot) above 0.45 V, about 0.2 to 0.4 LSB. Those three levels therefore read one code low. The lowest TOP is the short dip at R2 after the 0.85 V sample, now above ground
at every corner because Catt divides the bottom-plate steps.

Layout rule script
------------------

``layout/rule_check.py`` measures two groups of PDK rules on a GDS besides the PDK's own DRC:
the latch-up rule LU.b and the wide-metal spacing rules. Run it on every drawn block with
``make rules``, or on another layout with ``make rules GDS=path/to/layout.gds GDS_TOP=cell``.
``GDS_TOP`` is needed only when the file has more than one top cell. ``make rules-test`` runs
its tests, which draw their own small layouts.

=========== ================= ========================================== ========
Rule        Layer             Checked where                              Bound
=========== ================= ========================================== ========
LU.b        N+ outside a well every point of every N+ area               20 um
M1.e        Metal1            wider than 0.30 um, run above 1 um         0.22 um
M2.e..M5.e  Metal2..Metal5    wider than 0.39 um, run above 1 um         0.24 um
M1.f..M5.f  Metal1..Metal5    wider than 10 um, run above 10 um          0.60 um
TM2.bR      TopMetal2         wider than 5 um, run above 50 um, not IND  5 um
=========== ================= ========================================== ========

An N+ area is Activ without pSD or nSD:block, and a substrate tie is Activ with pSD, both
outside NWell and PWell:block. The LU.b figure is the largest distance from any point of an N+
area to its nearest tie, accurate to about 1 dbu. The wide part of a line is what remains after
it is shrunk by half the width limit and grown back. The run is the length of one facing edge
projected onto the other, taken along the wide part only, and the space is measured from the
wide part's edge. Spacing between two wide lines and notches within one shape are measured too.

The script prints one line per rule with the shapes and edge pairs checked, the worst value
against its bound and the number of violations. A rule with nothing to check (no N+ area, or no
wide line on that layer) is printed as "nothing to check", which is not a pass. It exits with 0
when every rule that had something to check holds, 1 when a rule is violated, and 2 when the
GDS is missing, empty, garbled or truncated, or has no usable top cell.

``make rules`` runs the script on each of the six drawn blocks. In the .ci/run of commit
c828057 no rule is violated on any of them:

.. list-table:: Layout rules on the drawn blocks
   :header-rows: 1

   * - Block
     - LU.b: N+ areas, ties, farthest point
     - M1.e to M5.e: wide shapes, closest pair
     - Nothing to check
   * - cdac
     - no N+ area
     - 1, 28, 37, 52 and 34 wide shapes on Metal1 to Metal5; 80 edge pairs on Metal5, the
       closest 0.400 um apart (bound 0.24 um)
     - LU.b, M1.f to M5.f, TM2.bR
   * - comparator
     - 31 areas, 1 tie, 5.750 um
     - 12 wide shapes on Metal1, no pair within 0.44 um
     - M2.e to M5.e, M1.f to M5.f, TM2.bR
   * - bias
     - 16 areas, 1 tie, 2.605 um
     - 2 wide shapes on Metal1, no pair within 0.44 um
     - M2.e to M5.e, M1.f to M5.f, TM2.bR
   * - bpswitch
     - 11 areas, 1 tie, 1.400 um
     - 3 wide shapes on Metal1, 1 on Metal4 and 1 on Metal5, no pair within the search
       distance
     - M2.e, M3.e, M1.f to M5.f, TM2.bR
   * - topswitch
     - 5 areas, 1 tie, 2.450 um
     - 2 wide shapes on Metal1, 1 edge pair 0.250 um apart (bound 0.22 um)
     - M2.e to M5.e, M1.f to M5.f, TM2.bR
   * - toplswitch
     - 5 areas, 1 tie, 2.450 um
     - 2 wide shapes on Metal1, no pair within 0.44 um
     - M2.e to M5.e, M1.f to M5.f, TM2.bR

In each block the substrate tie diffusion merges into one shape, which the script counts as one
tie. The farthest
point of any N+ area lies well within the 20 um of LU.b in every block. The cdac has no N+
diffusion, so LU.b has nothing to check there, and no line of any block is wide enough for
M1.f to M5.f or TM2.bR. Each block stands alone here, so the distances to the ties of its
neighbours in the converter are not counted, which can only shorten them.

``make rules-logic`` runs the script on the routed and filled SAR logic of ``make flow``
(``build/flow/results/ihp-sg13g2/sar_logic/base/6_filled.gds``, top cell ``sar_logic``), and
``make test`` runs it after ``make rules``. In the .ci/run of commit c828057 it gives the same
figures as at commit ee2036e: LU.b checks 834 N+ areas against 9
substrate ties (continuous strips under the VSS rails, one for each pair of rows), and the
farthest point of any N+ area lies 1.630 um from a tie, against 20 um. M1.e holds on 459 wide
shapes with 172 edge pairs, the closest at 0.220 um, exactly the bound. M5.e has 54 wide shapes
(Metal5 pads of the via stacks from the cell rails to the power grid) and no edge pair within
0.48 um. M2.e to M4.e, M1.f to M5.f and TM2.bR have nothing to check. The power ring on
TopMetal2 is 5.0 um wide, which is not wider than the 5 um of TM2.bR. These figures are the same
as at commit 5be1ec0, before the kit's fill, because every fill shape (Activ, GatPoly and metal)
is on the filler datatype, which the script does not read. The kit keeps metal fill 0.42 um
from metal and from other fill, more than the 0.22 um and 0.24 um of M1.e to M5.e. Its squares
on Metal1 to Metal5 are at most 3 um wide, and its TopMetal2 fill is 5 um wide, so none of it
reaches the width of M1.f to M5.f or TM2.bR either.

Over the six drawn blocks and the routed logic, M1.f to M5.f and TM2.bR have still not met a
shape to check, and they stand in signoff/pending.
