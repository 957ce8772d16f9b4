Split DAC layout
================

The cdac is the only drawn block of this release. It is drawn by one Magic Tcl script,
``layout/cdac.tcl``, from kit cap_cmim units made by ``sg13g2::cap_cmim_draw`` and plain
Magic paint. ``make layout`` writes ``build/layout/cdac.gds`` (with the .mag files beside it),
and the converter benches simulate the layout extracted by ``signoff``.

.. image:: cdac_layout.png
   :alt: cdac layout, MSB group on the left, bridge in the middle, LSB group on the right

The picture is made by ``make plots`` (``doc/plots.py``) from the layout of
commit e8b329e. It shows Activ in grey (the substrate tie ring along the edge), Metal3 in blue,
Metal4 in green, Metal5 as orange outlines, MIM in red and TopMetal1 in purple. The small green
squares along the edge are the Metal4 pads of the tie ring's via stacks.

Floorplan
---------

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
through a TopVia1 in every gap. The two rings are joined across the channel on Metal5 and
TopMetal1 along the top and bottom rows. Each ring has one open place, in the row of S on the
side that faces the other group, through which the top plate leaves. The schematic has one
shorted device for each of the 38 dummies, so the device count of the layout and the schematic
agree. LVS drops shorted dummies either way.

The core top plates are meshed on TopMetal1 by a 1.64 um bar between every pair of
neighbouring units. A unit at a corner of the core has two bars, one on an edge three, and an
inner unit four. In this placement the units of every bit have three bars on average, so a
coupling that grows with the number of bars scales with the bit weight.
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

The cell measures 96.2 um by 42.8 um. In ``signoff run signoff/cdac.toml`` at commit a3cbe8d,
the kit's KLayout decks find no DRC error (the latch-up, pSD and contact rules included), LVS
matches the schematic with 71 devices and 12 ports, and the area is 4116.5 um2
(``cdac.area_um2``).

Extracted couplings
-------------------

The figures below are from ``benches/cdac_coupling.py``, which reads the extracted netlist in
``signoff run signoff/cdac.toml`` at commit a3cbe8d. The wiring capacitors of a C-only
extraction are the same at every corner. With the tie ring the extracted substrate is VSS. The
script stops with an error if the netlist still holds a substrate node of its own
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
   * - TOP to VSS (CpM)
     - any
     - 11.44 fF
   * - each of B7..B4 and BS to TOP
     - 0.1 fF, or the same for every unit
     - 0.748 to 0.762 fF per unit (spread 0.013 fF), each bit within -0.011 to +0.016 fF of
       its unit count times the mean

Magic extracts a fringe capacitor of about 0.75 fF between the plates of every unit, beside
the cap_cmim device, so the extracted and schematic MIM values differ. On the MSB side this
fringe is the whole of the bottom-plate coupling to TOP, and it is the same for every unit:
B7 has 6.09 fF, B6 3.04 fF, B5 1.51 fF, B4 0.757 fF and BS 0.748 fF. It therefore changes only
the gain. The bridge carries the same kind of fringe. A lone 5.84 um cap_cmim extracted in
the same way has 0.39 fF between its plates, which leaves about 0.26 fF of Cx to the wiring
(TOP ending 1.64 um from the TOPL pad, and TOPL crossing the edge of the bridge bottom
plate). Cx is counted in the bridge size, and only the part of it that does not track the MIM
moves the DNL over the corners. The termination unit's own fringe (0.75 fF) is part of CpL as
printed.

Bridge and DNL
--------------

The bridge is one cap_cmim, 5.84 um square (52.1 fF in the kit model at tt), bottom plate on
TOP. It is sized from the extracted netlist by

::

    Cb = (16 Cu + CpL) / 15 - Cx - C(B3..B0 to TOP)

with Cu = 48.7 fF (47.9 fF of the model and 0.75 fF of fringe), CpL = 12.7 fF (the 10.8 fF of
wiring, and about 1.9 fF of the TOPL top switch at 0.45 V from a small-signal run of the
topswitch netlist at tt), Cx = 0.65 fF and no B3..B0 coupling. This gives Cb = 52.1 fF. The
extraction with the tie ring gives the same CpL, CpM and Cx to within 0.1 aF, so the bridge
was left at 5.84 um. You
can see the share of the top switch in the two benches that judge the bridge: the sampling
bench of ``signoff/huesar8.toml``, which has the top switch on TOPL, and
``benches/cdac_weights.sp``, which has the cdac alone, differ by 0.025 LSB at the 16-code
boundaries.

``benches/cdac_weights.sp`` steps each bottom plate of the extracted cdac by VREF and takes
its weight from the step on TOP. A code k has its threshold at the sum of its bit weights times
VREF, and the DNL of codes 1 to 254 is taken from those thresholds with the input weight
(B7..B4 and BS) as full scale. The row ``cdac_dnl`` of ``signoff/cdac.toml`` allows -0.3 to
0.3 LSB. The figures are from ``signoff run signoff/cdac.toml`` at commit a3cbe8d.

.. list-table:: Weights and DNL of the cdac alone
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - DNL, smallest to largest (LSB)
     - -0.023 to 0.002
     - -0.045 to 0.003
     - -0.001 to 0.012
   * - DNL at the 16-code boundaries (LSB)
     - -0.023
     - -0.045
     - 0.003
   * - B7, B6, B5, B4, BS (LSB)
     - 128.005, 64.001, 31.998, 15.999, 15.996
     - 128.005, 64.001, 31.998, 15.999, 15.997
     - 128.006, 64.001, 31.998, 15.999, 15.996
   * - B3, B2, B1, B0 (LSB)
     - 8.012, 4.006, 2.003, 1.001
     - 8.023, 4.012, 2.006, 1.003
     - 7.998, 3.999, 2.000, 1.000
   * - Gain, TOP step over bottom-plate step of the input weight
     - 0.9275
     - 0.9286
     - 0.9262

With the top switches and the bottom-plate switches in place, the sampling testbench gives a
16-code boundary DNL of -0.002 LSB at tt, -0.023 LSB at ss_cold and +0.026 LSB at ff_hot
(``signoff run signoff/huesar8.toml`` in the .ci/run of commit 16dacf6, with the top switch of
that commit). The MIM units move by up to 10% over the corners while CpL and Cx do
not, which is why the boundary DNL moves from -0.045 LSB at ss_cold to +0.003 LSB at ff_hot.

In the converter
----------------

``signoff/huesar8.toml`` gives the cdac its layout key, so every converter testbench simulates
the extracted cdac. The convert testbench then gives the codes below (``signoff run
signoff/huesar8.toml`` in the .ci/run of commit 16dacf6). The other blocks are simulated from
their schematics.

.. list-table:: Convert testbench with the extracted cdac
   :header-rows: 1

   * - Corner
     - Codes for 0.25, 0.45, 0.05, 0.85, 0.25, 0.65 V
     - Largest error
     - Analog power
     - Lowest TOP, TOPL
   * - tt
     - 71, 127, 14, 241, 71, 184
     - -1 LSB (0.45 V)
     - 10.5 uW
     - -0.178 V, 0.371 V
   * - ss_cold
     - 71, 127, 14, 241, 71, 184
     - -1 LSB (0.45 V)
     - 5.7 uW
     - -0.185 V, 0.378 V
   * - ff_hot
     - 71, 128, 14, 241, 71, 184
     - 0 LSB
     - 20.5 uW
     - -0.156 V, 0.367 V

Note that 0.45 V lies exactly on the 127 to 128 transition, so the smallest negative offset turns
it into 127.

Rebuilding and checking
-----------------------

After a change to the script, run ``make layout`` and then ``signoff run signoff/cdac.toml``,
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

Layout rule script
------------------

``layout/rule_check.py`` measures two groups of PDK rules on a GDS besides the PDK's own DRC:
the latch-up rule LU.b and the wide-metal spacing rules. Run it on the drawn cdac with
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

On the drawn cdac (the .ci/run of commit 16dacf6) M1.e to M5.e hold with no violation, and the
closest wide pair is 0.40 um apart on Metal5. LU.b has nothing to check, because the cdac has no
N+ diffusion, and neither have M1.f to M5.f and TM2.bR, because no line is wide enough.

``make rules-logic`` runs the script on the routed and filled SAR logic of ``make flow``
(``build/flow/results/ihp-sg13g2/sar_logic/base/6_filled.gds``, top cell ``sar_logic``), and
``make test`` runs it after ``make rules``. At commit ee2036e LU.b checks 834 N+ areas against 9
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

Over both layouts, M1.f to M5.f and TM2.bR have still not met a shape to check, and they stand
in signoff/pending.
