Design notes
============

Each entry is a design failure met while the converter was built, with its cause and the fix
that went in. Figures come from the block testbench named in the entry.

Bias
----

Reference current 2.5 times too high
   The first resistor of about 42 kOhm gave 2.5 uA. The beta multiplier runs in weak
   inversion, so only about 63 mV of PTAT voltage appears across the resistor. The rppd
   resistor was lengthened to about 100 kOhm, which gives 1.0 uA at tt (startup testbench).

Power-down current of 2.8 nA at tt
   Pulling VBP to VDD put the whole supply across the four K-branch units, and a 2 um by
   2 um NMOS leaks 0.55 nA with its gate at 0 V. A switch now opens that branch in
   power-down.

Gate leakage of the power-down pull-downs
   With the branch opened, 0.5 nA remained at tt. It was gate tunnelling of the NMOS
   pull-downs that are on in power-down (about 0.67 nA per um2 at 1.2 V). Those devices are
   now of minimum area and the EN inverter has a stacked NMOS.

Slow start at ss_cold
   A kick into ND alone overshot by 50% and then decayed with the loop's time constant of
   about 65 ns, so the current settled in 0.40 to 0.44 us. A kick into VBN alone left VBP slow.
   The start-up branch now has two outputs, a follower into VBN and a weak long device on ND.

Start-up branch stayed on
   With one short detector the kick node stayed at 0.7 V at ss_cold and the follower kept
   feeding VBN (0.75 uA instead of 0.62 uA). Two unit detectors now sink at least 2.7 times
   the pull-up current at every corner.

Comparator
----------

Latch repeated the previous decision
   With the NAND SR latch directly on the StrongARM outputs, inputs of 0.88 mV came out
   wrong and the 1.76 mV decisions did not move OUT. The NAND inputs load the two outputs
   unequally, depending on the stored state. Two inverters now separate each StrongARM
   output from the SR latch, and they are always in the same state when a decision starts.

Preamplifier gain at ff_hot
   With 155 um rppd loads the gain was 5.25 at ff_hot. The loads were lengthened to 175 um,
   which gives 5.72 (comparator testbench).

Comparator judged on a stand-in bias
   The comparator bench and the model's noise deck fed VBN from an ideal 1 uA into one 2 um by
   2 um diode, which gives 0.283 V at tt, while the bias cell gives 0.262 V. The preamplifier
   therefore ran at about 9.3 uA instead of about 6.3 uA, and the bench printed a gain of 7.35
   (tt), 8.95 (ss_cold) and 5.72 (ff_hot) and a noise of 131 to 228 uV (``signoff run
   signoff/huesar8.toml`` at commit e8b329e). Both now take VBN from
   the bias cell on the comparator's supply, and the gain reads 5.95, 5.35 and 5.97 (5.43 at
   ff_hot and 1.08 V) and the noise 187, 174 and 221 uV (``signoff run signoff/huesar8.toml``
   in the .ci/run of commit 9d21a3b). The rows still hold, but the gain margin at ss_cold is 7%,
   not 79%.

Noise estimate at the balanced latch point
   Taken with CLKC high and balanced inputs, the latch input pair sits in deep triode and the
   estimate read about 1 mV. The testbench now holds the pair drains near the supply through
   noiseless resistors in a copy of the comparator, as at the start of a decision.

Start by charge sharing instead of the start-up branch
   The first bias opened its K branch in power-down with a PMOS switch between VBP and the
   K-branch drains. That node fell to 0 V, and when EN rose it shared charge with VBP and started
   the loop without the start-up branch, so the planted open start-up branch passed at ff_hot.
   The switch was replaced by an NMOS in series with the resistor, and every loop node now rests
   at its off level in power-down. The start at tt went from 0.175 us to 0.27 us (startup
   testbench, then loaded by ten stand-in tail gates) because the start-up branch now does all
   of it. With the comparator as the load it is 0.28 us. At ff_hot the K branch still leaks about
   150 nA with VBN at 0 V, which starts the open loop in 0.55 us, so the planted fault stays
   undetected there.

Top and bottom-plate switches
-----------------------------

Top switch stuck near VCM at ss_cold
   A short NMOS has almost no overdrive with its gate at 1.08 V and its source at VCM. Recovery
   from the kick of up to 1.2 V at sampling took 0.6 to 0.9 us. A minimum PMOS in parallel now
   pulls TOP down from above VCM, and the NMOS is sized for current at ss_cold.

Long-channel top switch leaked at ff_hot
   A long channel lowers the threshold and fixes ss_cold, but at ff_hot it leaks 2 to 9 nA per um,
   10 to 30 times the droop budget. Two short NMOS in series gave the best ratio of ss_cold
   conductance to ff_hot leakage. The droop at ff_hot is still 0.81 LSB against 0.25 LSB.

Charge trapped in a long stack
   With six NMOS in series the inner nodes kept their channel charge when SMPT fell, went to
   about -0.13 V and drained TOP slowly (-0.12 LSB at tt). The stack was cut to two devices.

Droop at ff_hot, where the leakage comes from
   An operating point of the top switch alone at ff_hot, with TOP held at 0.04 V (a hand-run
   deck), splits the 0.47 nA that flows into TOP as follows: 0.37 nA of subthreshold channel
   current from VCM through the two-device NMOS stack, 0.084 nA of gate tunnelling from the
   TOP-side dummy (its gate sits at VDD over a channel near 0 V), and 0.019 nA from the drain
   junction of the PMOS helper in its n-well at VDD. The n+ drains on TOP are almost unbiased and
   carry no measurable current. Longer channels leak more here for the same ss_cold current,
   because their threshold is lower, and a PMOS switch has almost no conductance at VCM at
   ss_cold (0.6 nA per um for 10 mV).

Droop at ff_hot, second attempt
   The stack got a third device. The TOP-side device was narrowed to 0.6 um, which lowers the
   channel current into TOP and halves its dummy, and the two inner devices were widened to
   2.4 um to keep the ss_cold current. The sampling testbench gives a droop of 0.692 LSB at
   ff_hot (0.806 before). At ss_cold the recovery is 109 ns (114.5 before), the tracking spread
   13.5 ns, settle_lsb -0.0018 LSB and the boundary DNL 0.021 LSB. A TOP-side device of 0.5 um
   with 3 um inner devices gave 0.631 LSB but left only 2.5 ns and 1 ns of margin on recovery
   and spread at ss_cold, and 0.4 um broke both (132 ns, 34.7 ns).

Droop at ff_hot, third attempt
   In the kit models the gate current of a narrow device falls faster than its width. At ff_hot
   with TOP at 0.037 V a 0.15 um dummy tunnels 0.011 nA and a 0.3 um dummy 0.053 nA, while the
   charge that each absorbs when it turns on at VCM is in proportion to width (0.30 fC and
   0.58 fC). The half-size dummy of the TOP-side device was split into two 0.15 um units. On the
   three-device stack this gave 0.642 LSB at ff_hot, but the wide inner devices leave their
   channel charge on the inner nodes when SMPT falls, and TOP refills them through the TOP-side
   device. The droop at tt turned to -0.027 LSB, the offset testbench without mismatch moved
   from -0.37 mV to -1.20 mV at ff_hot and from -0.12 mV to -0.42 mV at tt, and the convert
   testbench turned 0.65 V into 185 at tt and 0.85 V into 242 at ff_hot (those offsets come from
   copies of the offset deck with the top switch replaced).

   The split dummy therefore went onto a two-device stack made asymmetric, 0.6 um on the TOP
   side and 1.2 um on the VCM side, where the wide device carries the ss_cold current and traps
   little charge next to TOP. The sampling testbench gives 0.667 LSB at ff_hot, and at ss_cold
   a recovery of 113.5 ns, a spread of 15.5 ns, settle_lsb -0.0040 LSB and a boundary DNL of
   0.022 LSB. The droop at tt is -0.006 LSB and the offset testbench reads +0.02 mV at tt and
   -0.12 mV at ff_hot without mismatch, and -4.0 to 4.9 mV over its 20 mismatch samples at tt
   (sigma 2.66 mV). The convert testbench gives the ideal code for every
   level at ff_hot, and at tt for every level but 0.45 V, which lies on the 127 to 128
   transition and reads 127. A VCM-side device of 1.6 um gave 0.709 LSB (107 ns, 12.7 ns), and
   one of 1.0 um 0.638 LSB with 119 ns of recovery, too close to its limit.

   The row stays open. It needs about 2.7 times less leakage for the same ss_cold current, and
   no sizing of sg13_lv devices tried gives that. A gate boosted above VDD would give about 20
   times the ss_cold conductance (operating point of the stack at ss_cold with its gate at
   VCM + VDD), so the switch could shrink by that much. The top switch is on through every
   power-down (SMPT high), however, and a boosted gate would need a refresh that its ports do
   not carry.

Droop with the extracted cdac
   The three attempts above were simulated with the cdac schematic and its wire estimates. With
   the drawn cdac extracted, TOP has 11.4 fF to ground instead of the 30 fF estimate, so the
   bottom-plate steps move it further, and TOP sits at 0.028 V instead of 0.037 V in the droop
   window at ff_hot. The subthreshold current from VCM grows with that lower source voltage, and
   the droop reads 0.799 LSB at ff_hot (sampling testbench in the .ci/run of commit 16dacf6).
   The TOP dip at R2 costs -0.015 LSB there instead of -0.004 LSB, for the same reason, which is
   still inside its 0.05 LSB row. The row stays open with this figure.

Droop at ff_hot, fourth attempt
   The cause lay in TOP's level, not in the switch. TOP falls to about 0.03 V at the MSB trial
   after a 0.9 V sample, so the TOP-side NMOS of the stack holds a VGS of only -0.03 V, and no
   size of that device gives both the ss_cold recovery and a small subthreshold current. The fix
   attenuates the DAC on TOP: six more units, Catt, from TOP to VSS. They are the north row of
   the MSB group's ring, identical to the dummies around them, so the core sees the same ring
   and the cell does not grow. Catt raises the capacitance on TOP by 1.35 times, and the input
   and every bit are attenuated alike, so the transfer does not change. TOP's lowest level rises
   to 0.137 V at every corner, a VGS of -0.14 V on the TOP-side device.

   With the switch as it was (0.6 um on the TOP side, 1.2 um on the VCM side) the recovery at
   ss_cold would rise in proportion to the capacitance. Widening the TOP-side device alone was
   not enough, because while TOP recovers from above VCM the source of the stack is its VCM
   side, whose overdrive does not depend on TOP. The sampling testbench at ss_cold and ff_hot,
   with the extracted cdac holding Catt, gave these recoveries and droops for the two widths:

   ============  ===========  ==================  ================
   TOP side      VCM side     recovery, ss_cold   droop, ff_hot
   ============  ===========  ==================  ================
   0.8 um        1.2 um       159 ns              0.119 LSB
   0.8 um        1.8 um       138 ns              0.126 LSB
   1.0 um        1.6 um       122 ns              0.135 LSB
   1.0 um        2.0 um       112.5 ns            0.140 LSB
   1.2 um        1.8 um       103 ns              0.149 LSB
   ============  ===========  ==================  ================

   The last pair was kept, with its TOP-side dummy as four 0.15 um units (half of 1.2 um) and a
   0.9 um dummy on the VCM side. The sampling testbench then gives a droop of 0.146 LSB at
   ff_hot (0.799 LSB before), -0.007 LSB at ss_cold and -0.020 LSB at tt, a recovery of 103 ns
   at ss_cold (109.5 ns before), a tracking spread of 6.9 ns at ss_cold (15.9 ns before, because
   the wider stack also carries the tracking current) and a top dip of -0.0012 LSB at ff_hot.
   The offset testbench reads -5.4 to 6.7 mV over its 20 samples at tt (sigma 3.4 mV, 2.66 mV
   before), since the comparator's own offset is now divided by the attenuation. The convert
   testbench gives errors of 0 to 1 LSB at tt and ff_hot and -1 to 0 LSB at ss_cold, with the
   start-up conversion exact at the three corners (``signoff sim signoff/huesar8.toml`` of the
   sampling, offset and convert benches at commit 129d698, schematic top switch).

   The second candidate, the TOP-side gate held below VSS by a charge pump, would cost no
   attenuation, but it needs a negative supply that the converter does not have, so it was left
   for the 10-bit version, whose noise budget cannot pay for Catt.

   With every block drawn and extracted, the sampling bench gives a droop of 0.134 LSB at
   ff_hot, 0.0001 LSB at ss_cold and -0.016 LSB at tt, with TOP at 0.138 V in the droop window,
   a recovery of 103 ns at ss_cold and a tracking spread of 6.9 ns there (``signoff run
   signoff/huesar8.toml`` in the .ci/run of commit 9d21a3b). The sampling bench has no
   comparator on TOP. The top switch's own row, which starts a fixed capacitor at 0.137 V,
   reads 0.159 LSB at ff_hot.

Power-down current at ff_hot
   The powerdown testbench read 1032 nA at ff_hot against the 1 uA stretch limit. A transient of
   the core held in power-down with each block on its own supply (a hand-run deck at ff_hot)
   gives 454 nA for the comparator, about 380 nA of it in the ten tail units with VBN at 0 V,
   528 nA for the nine bpswitch cells, 20 nA for the clock gate, 20 nA for the top switches and
   14 nA for the bias. In each bpswitch about 40 of its 59 nA came from the four short PMOS
   pull-ups that are off in power-down (the NAND pair that drives drvb and the inverters for rpb
   and gnb). At ff_hot a 0.6 um PMOS of 0.13 um length leaks 9.9 nA and one of 0.3 um length
   1.7 nA, so those four now have 0.3 um channels. The powerdown testbench gives 737 nA at
   ff_hot, 6.65 nA at tt (7.6 before) and 0.57 nA at ss_cold. The comparator tail is now the
   largest part.

TOP dip at R2
   After a high sample, B6..B4 and BS reach VSS a few ns before B7 reaches VREF, and TOP dips
   below ground. The last sample of the sampling testbench (0.85 V, then code 1000_0000) takes
   TOP down to -0.19 V at tt and ss_cold and to -0.18 V at ff_hot. The charge that VCM delivers
   through the top switch across that R2, less the steady leakage of an equal window, is
   -0.0037 LSB at ff_hot referred to VIN, well inside the 0.05 LSB of its row, so the order of
   the bottom-plate transitions was left as it is.

TOPL switch conducting above VDD
   With fast transistors at 125 C on a 1.08 V supply, TOPL rises to about 1.25 V while the LSB
   nibble is high in the last four decisions, 0.17 V above VDD. The TOPL top switch was then the
   top switch itself, whose PMOS helper holds its gate and n-well at VDD while the sample is held,
   so the helper conducted from TOPL toward VCM. TOPL drained, TOP followed through the bridge, and
   every transition decided with a high LSB nibble came early, so the codes that end in 1111
   widened. The trialdnl testbench, which forces the converter's own trial sequence into the core
   and reads TOP's residue at each decision, gave a DNL of +0.549 LSB for code 15 and +0.580 LSB
   for code 127 at ff_hot with VDDA and VDDD at 1.08 V, against 0.5 LSB. The same testbench at 1.2
   V read +0.081 and +0.108 LSB (``signoff sim`` on commit e7a0273 with the testbench added). A
   0.81 pF capacitor held at 1.24 V through the extracted switch lost 2.06 LSB of charge in 4 us at
   ff_hot and 1.08 V, and 0.028 LSB at 1.32 V. The locked corners never put fast transistors at 125
   C on the low supply. Only the crossings did, where the sampling testbench's boundary DNL read
   0.156 LSB at ff_hot_1v08 against -0.013 to +0.041 LSB at the locked corners, inside its 0.3 LSB
   budget.

   TOPL has no use for the helper. At each R0 the LSB plates fall to VSS and pull it down by the
   last LSB code, and an input that steps up lifts it through the bridge by a few tens of mV at
   most. From 50 mV above VCM a 0.81 pF capacitor on the NMOS stack alone is within 0.7 mV of VCM
   after 100 ns at ss_cold, the same as with the helper (a scratch deck run through ``signoff sim``
   on both extracted cells). The TOPL switch is therefore a cell of its own, toplswitch: the top
   switch without its helper, with the same NMOS stack and dummies, drawn by the same script.
   trialdnl now reads +0.037 and +0.068 LSB at ff_hot and 1.08 V, and the capacitor held at 1.25 V,
   TOPL's highest level there, loses 0.0015 LSB (``signoff run`` of signoff/huesar8.toml and
   signoff/toplswitch.toml in the .ci/run of commit c828057). Over the twelve runs of ``make
   crossings`` (typical, slow and fast transistors at 1.08 and 1.32 V and at -40 and 125 C)
   trialdnl lies within -0.027 and +0.068 LSB, and the boundary DNL of the sampling testbench at
   ff_hot_1v08 fell to 0.028 LSB.

Whole converter
---------------

DC operating point of the whole converter
   The operating point of the converter fails to converge (every node reads NaN), while each
   block bench converges. Removing the cdac makes it converge, so the floating top plates are
   the likely cause. The whole-converter testbenches start from zero with ``uic``, which is a
   power-on from discharged nodes, and the reference starts through its start-up branch.

Measurements printed as figures
   Each ``meas`` prints a line of the form name = value, which the sign-off reads as a figure.
   Every testbench now sends the output of ``meas`` to /dev/null and prints its figures with
   ``echo`` alone.

Time step too small in the offset bench
   With every block extracted, one of the twenty mismatch samples of the offset bench at tt
   stopped at the R2 edge with the time step too small on VREF. A smaller charge tolerance
   (``.option chgtol``) got it through but made the bench about 25% slower. A 1 TOhm shunt on
   every node (``.option rshunt=1e12``) gets every sample through at no cost in time. It leaks
   0.45 pA from a node at VCM, about 1 aC over the 2 us of one bisection step, more than three
   orders below the charge of an LSB on TOP (about 2.6 fC).

   The model bench's offset deck bisects the same MSB decision and had no shunt. Once the kit
   standard cells were simulated from their extracted layout, the run of the planted bridge
   fault stopped there at tt in the same way (time step too small on VREF at R2, in the
   .ci/run of commit 7ab9a13), so the model gave no DNL and the fault was not caught. That deck
   now carries the same shunt, and ``signoff run signoff/huesar8.toml --only faults`` then
   caught all three faults.

CI time with every block extracted
   The first full run with all five blocks extracted took 26.4 minutes on 8 cores, close to
   the 30 minute target: the converter's configuration ran 12 minutes of rows and 14 of faults,
   and the faults kept most cores idle while the model ran its decks one after the other. The
   model bench now runs the converter deck beside its block decks, and ``make test`` runs the
   five block configurations beside the converter's. The .ci/run of commit 9d21a3b took 950 s
   (15.8 minutes) from a clean clone.

Code width read with the gain far from VCM
   The first trialdnl took TOP's volts per LSB from the MSB and B6 trials, whose residues lie 100
   to 250 mV from VCM in the conversion of code 15 and up to 146 mV below it in that of code 127.
   The two conversions then gave 2.19 and 2.30 mV per LSB, so TOP's volts per LSB change with its
   level, and code 15, whose width is read within 2 mV of VCM, read a DNL of +0.623 LSB against
   +0.549 LSB with the gain taken near VCM. The gain is now taken from two trials one MSB unit
   apart that leave TOP within 40 mV of VCM (32 and 16, and 128 and 112), and the two conversions
   agree at 2.295 and 2.294 mV per LSB (``signoff sim`` of trialdnl at ff_hot and 1.08 V, before
   the TOPL switch was changed).

SAR logic
---------

Edge inputs on a code transition
   The logic testbench converts 1 LSB (VREF / 256) to 0 and mid-scale (0.45 V) to 127, where
   floor(256 VIN / VREF) gives 1 and 128 (``signoff sim signoff/huesar8.toml logic`` at commit
   5be1ec0). Both inputs lie exactly on a transition, and the model's comparator keeps a bit only
   when VIN is strictly above the trial level. The logic itself follows COMP at every decision.
   Of the 255 inputs k VREF / 256 (k from 1 to 255) the model converts 175 one code low. A
   scratch copy of the model that keeps the bit when VIN equals the trial level gave no failure
   in the testbench, but it still converted 54 of those 255 inputs one code low, because the
   weighted sum on TOP is rounded. The model now counts a comparator input within 1 pV of zero
   as VIN on the trial level and keeps the bit, as floor(256 VIN / VREF) does. All 256 inputs
   k VREF / 256 (k from 0 to 255) then convert to k in a short Icarus run with the ideal
   parameter file, and the logic testbench gives no failure (``signoff sim
   signoff/huesar8.toml logic`` at commit 446cc89). The tolerance lies nine orders below the
   comparator noise, so it changes no code of the model runs.

Density rules on the routed logic
   The first flow run ended with 15 items from the platform's KLayout DRC, every one a global
   density rule, on a block of 120 um with no fill. The same 15 rules fail on the 101 um block
   without fill (the platform deck on ``6_final.gds`` of ``make flow`` at commit ee2036e). The
   flow's metal fill (``USE_FILL``) cleared TopMetal1 and TopMetal2, and a core utilisation of
   50% shrank the die to 101 um, but 13 items remained (``make flow`` at commit 2619a65):
   AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k and M1Fil.h/k to M5Fil.h/k. On that GDS Activ
   was at 13.5% and GatPoly at 7.6%, with no fill, and Metal1 to Metal5 at 14.2, 6.8, 6.7, 16.3
   and 18.4%, against 35%.

   The PDK's filler script (``PDK=ihp-sg13g2 klayout -zz -r
   $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py -rd output_file=OUT.gds
   6_final.gds`` on that GDS) placed no fill at all, because each of its macros fills only the
   holes of an EdgeSeal ring, and a block has none.

   ``flow/fill.py`` now draws a temporary EdgeSeal ring around the die and runs the kit's three
   fill macros inside it. With the metal macro's own spaces between fill squares (1.5 um on
   Metal1 and Metal2, 2.0 um above), Activ reached 36.5% and GatPoly 21.5%, but Metal1 to Metal5
   reached only 29.6, 22.4, 18.8, 29.2 and 29.7%, and 7 items remained: M1.j/k to M5.j/k,
   M2Fil.h/k and M3Fil.h/k (``flow/fill.py`` with ``METAL_FILL_SPACE`` set to 1.5, 1.5, 2.0,
   2.0 and 2.0 on ``6_final.gds`` of ``make flow`` at commit ee2036e, then the platform deck).
   The macro offers that space as a setting down to 0.42 um (M1Fil.b to M5Fil.b). With 0.42 um
   on Metal1 to Metal3 and 1.0 um on Metal4 and Metal5, the metals reach 43.2 to 48.4%, and the
   platform deck reports no item (``make flow`` at commit ee2036e). The flow's own metal fill
   is now off, so every fill shape is the kit's.

Layout
------

Bridge sized for the wire estimates
   With the 5.83 um bridge that had been trimmed on the wire estimates, the first extraction of
   the drawn cdac gave +0.049 LSB at the 16-code boundaries in the sampling testbench and
   +0.024 LSB in the cdac weight testbench, so the bridge was too small. The estimates had
   CpL at 20 fF, while the drawn TOPL has 11.5 fF of wiring, but every extracted unit also
   carries about 0.75 fF of fringe between its plates, which adds 12 fF to the LSB array. The
   bridge was resized from the extracted netlist to 5.84 um (52.1 fF), which gives +0.002 LSB
   in the sampling testbench and -0.023 LSB in the cdac weight testbench at tt.

Stale bridge cell
   The second extraction, meant for the 5.84 um bridge, drew it over the 5.83 um bridge that
   Magic still read from the previous run's .mag file. The two MIM shapes merged into one of
   5.845 um by 5.84 um, which LVS accepted within its 1% tolerance, and DRC found TopMetal1
   spaced below 1.64 um from TOP. ``make layout`` now empties build/layout before Magic runs.

Bridge weight with and without the top switch
   The cdac weight testbench judges the cdac alone, while the converter sees the TOPL top
   switch too. The switch adds 1.6 to 1.95 fF on TOPL (small-signal run of the topswitch
   netlist at tt, TOPL from 0.9 V down to 0.45 V), which moves the boundary DNL by 0.025 LSB
   between the two testbenches. The bridge is sized for the converter, so the cdac alone reads
   -0.023 LSB at tt and -0.045 LSB at ss_cold.

Substrate with no tie
   The first drawn cdac had no substrate contact, so Magic's substrate node reached no port. The
   extracted netlist held a node ``untied_substrate`` with 2.3 fF to TOP, 2.1 fF to TOPL, 6.9 fF
   to B7, 7.0 fF to B3 and 37 fF to VSS, and ``benches/cdac_coupling.py`` counted it as ground.
   If that node floated, it would couple B7 to TOP by about 0.2 fF (6.9 x 2.3 / 71 fF), twice
   the 0.1 fF budget and not in proportion to the unit count. The simulated netlist kept it at
   node 0 through 1 mOhm, which every testbench also uses as VSS, so no simulated figure saw the
   path. A ring of P+ substrate contacts under the outer edge of the dummy band, joined up to
   the band on VSS, now makes the substrate VSS. CpM (11.44 fF), CpL (11.54 fF) and Cx (0.65 fF)
   did not change, so the bridge stayed at 5.84 um (``signoff run signoff/cdac.toml`` at commit
   a3cbe8d). The coupling script now stops on a substrate node that is not VSS.

Load strips at the kit's spacing
   The comparator's load resistors were first drawn as rppd strips 0.48 um apart, the kit's own
   spacing. The EXTBlock marks that ``layout/resistor_marks.py`` adds 0.2 um around each rppd
   body then stood 0.08 um apart, and the kit's DRC reported EXTB.b. The strips now stand
   0.75 um apart, which leaves 0.35 um between the marks. The bias serpentine has its legs
   0.74 um apart for the same rule and for Sal.d.

Vias of the kit's device generator
   The comparator's first transistors came from the kit's generator with its own Via1 cuts on
   the diffusion strips, which met the script's Metal2 wiring too closely (M2.d and V1.a). The
   devices are now drawn with ``vias 0``, and the script places every via itself.

Ideal capacitors in the comparator schematic
   The comparator schematic still carried its 5 fF wire estimates on PREN and PREP as ideal
   capacitors, which have no device in the layout, so LVS could not match the drawn block. The
   estimates were removed, because the extracted netlist now carries the wiring (6.77 fF on
   PREN and 6.53 fF on PREP).

Clock coupled into one side of the latch
   In the first drawn StrongARM the CLKC track ran beside the LATP gate line alone, with
   0.98 fF to LATP and 0.28 fF to LATN in the extracted netlist, and the comparator's decision
   bench gave two wrong decisions at tt while the block was drawn. The latch PMOS now stand over
   the latch NMOS on one gate line, and CLKC runs between the LATN and LATP tracks, with
   0.555 fF and 0.595 fF to them. The extracted comparator makes no wrong decision at any
   corner (``signoff run signoff/comparator.toml`` at commit 54f80c0).

Bias sources short of the rail
   In the first bias layout some NMOS source columns stopped short of the VSS rail, so those
   sources floated, and Magic's ext2spice ran for more than 15 minutes on the layout without
   ending. Every column now runs onto its rail or strap, and LVS checks that it does.

Bias resistor drawn by hand
   The kit's rppd generator stopped with "Empty stack" when asked for a serpentine, so the
   resistor is painted by the script: five legs and four bends between the heads. The first
   serpentine came out 0.24% shorter than the schematic's 95 um by 0.5 um rppd in LVS, and the
   legs were lengthened to 37.645 um, which LVS matches.

Fingered top switch
   The top switch was first drawn with MN1 and MN2 split into 0.6 um fingers. Narrow fingers
   conduct less per um at ss_cold, and the TOP recovery in the sampling bench at ss_cold went
   from 103 ns to 135.5 ns, against 120 ns. MN1 and MN2 are single fingers again, as in the
   schematic.

TOP over the dummy gates
   In the first drawn top switch the Metal1 of TOP ran over the gates of the TOP-side dummies,
   whose gate net smptb swings the whole supply at every SMPT edge. The extracted coupling was
   0.78 fF. TOP now joins the dummy diffusions and MN1's drain beyond the ends of the dummy
   poly, and the coupling is 0.30 fF.

Bridge sized before the switches were drawn
   The bridge had been sized with the schematic top switch on TOPL. The fourth droop attempt
   doubled the TOP-side device and its dummies, which sit on TOPL in the TOPL top switch, and the
   drawn switch replaced the schematic's junction estimates with its extracted wiring. The
   bridge was resized from 5.84 um to 5.85 um for the extracted switches (commit 5a34a57). The
   sampling bench then gives a 16-code boundary DNL of +0.011 LSB at tt, -0.013 LSB at ss_cold
   and +0.041 LSB at ff_hot (``signoff run signoff/huesar8.toml`` in the .ci/run of commit
   9d21a3b). The model's DNL read -0.125 to +0.235 LSB in the first full run with every block
   extracted, before the resize, and -0.094 to +0.203 LSB after it. Its ramp of 64 hits a code
   with the comparator noise estimate makes it too coarse to show a change of this size.

Model
-----

Bit weights from full steps
   The first model bench stepped each bottom plate by VREF and the five sampling plates by VREF/2,
   so TOP moved by up to 0.4 V from VCM. The comparator input and the top switches load TOP with a
   capacitance that changes with its voltage and settles through the preamplifier, and at ff_hot
   the top switches leak once TOP is far from VCM. The weights were then not those of the
   decisions, which are all taken with TOP near VCM. At tt B6 read 64.22 LSB against 62.56 LSB for
   B5..B0 together, which gave +0.66 LSB of DNL at code 63, and at ff_hot B6..B0 read 2.7 to 3.9%
   heavy against B7, so the bit weights summed to 259 LSB and the ramp never reached code 255
   (model bench before commit 7ff1d7d). Each step now moves TOP by about 25 mV, is read 100 ns
   after its edge and is averaged over the rising and falling edge. The DNL at code 63 is then
   -0.03 LSB at tt and +0.06 LSB at ff_hot (``signoff sim signoff/huesar8.toml model`` at commit
   7ff1d7d).

huesar10
--------

The entries below were met while the 10-bit converter was built from its schematics. Each
figure names the deck that gave it; the scratch decks of the block design were run by hand
with the sign-off's model sections and options and are not committed.

Bridge sized for a stand-in of the TOPL top switch
   cdac10 was first sized with 25 fF on TOPL standing for the TOPL top switch, whose cell did
   not exist yet, and a bridge of 10.43 um gave +0.013 LSB at the 32-code boundaries with trim
   code 16 (cdac10 weights deck). With the real top switches and the comparator on the plates,
   the trim bench at tt chose code 18, and code 16 gave -0.123 LSB at the boundaries (``signoff
   sim signoff/huesar10.toml trim10 --corner tt`` on the cells of commit b59d6ba). The switch
   adds less than the stand-in to TOPL. The bridge was resized to 10.41 um, 0.6 fF smaller, and
   the search at tt now chooses code 16 with a margin of 15 codes (``signoff run
   signoff/huesar10.toml`` at commit 153c8d9).

Trim switch of one minimum device
   A single 0.15 um by 0.13 um NMOS leaked 1.1 to 1.75 nA at ff_hot with its TB node at 0.2 to
   0.8 V, which would drain an off trim capacitor while the LSB decisions lift TOPL. A longer
   channel leaked more (18 to 36 nA at 0.5 um), because its threshold is lower in this kit, and a
   0.15 um device leaks more per um than a 0.3 um one. Three 0.5 um by 0.13 um devices in series
   leak 0.35 to 0.42 nA and still have 5.6 kOhm at ss_cold (scratch deck of the switch alone). A
   scratch deck that held TOPL 0.8 V up for 2.5 us at ff_hot moved TOP by -0.033 LSB at code 16
   through the off switches.

LSB unit switches on VIN
   The unit switches of B4..B0 never sample, but with their transmission gates on VIN their off
   NMOS leaked about 40 nA each from VIN at ff_hot, which dropped across the 1 kOhm source and
   gave -0.446 LSB of sampling error for the 0.85 V wake step (scratch sampling deck of the
   switches). Their VIN pin is tied to VSS in the core, which gives -0.066 LSB there.

Power-down current of the plate driver
   The first plate driver, with huesar8's logic and 2 um output stages, drew 222 pA at tt in
   power-down, 2.64 nA for the eleven. Most of it was gate current of devices that conduct in
   power-down (30 pA for an on 1 um by 0.13 um NMOS at tt). Every device that conducts in
   power-down is now near minimum area, and the devices that are off there have longer
   channels (scratch power-down deck of the switches).

Too few LSB unit switches
   B4 with two units and B3 with one reached 1/8 LSB only 107 and 134 ns after their edge at
   ss_cold, too close to the 208 ns window, so the LSB plates keep four, two, one, one and one
   units (scratch settling deck of the switches).

CPU time of the plate drivers
   With a driver of huesar8's 32 devices on each of the eleven plates, the drivers were half of
   the converter's 750 devices, and the convert testbench took 8.5 CPU-minutes at tt
   (``signoff sim signoff/huesar10.toml convert10 --corner tt`` on the cells of commit b59d6ba,
   before the drivers were split). The transmission gates of the six sampling plates now share
   one sampling phase (bpphase10), which enables the plate drivers only once SN has fallen, and
   each plate driver keeps only the interlocked VREF and VSS gates (bpdrive10, 16 devices). The
   convert testbench then took 6.3 CPU-minutes with the same codes, and every row of the
   sampling testbench stayed met at ss_cold and ff_hot.

NMOS dummies of the top switch
   Half-size NMOS dummies on TOP are on while the sample is held, and their gate current at
   ff_hot gave 0.75 LSB of droop (scratch deck of the top switch). One long, narrow PMOS dummy on
   the opposite phase, off while holding, replaced them, and the droop is 0.105 LSB there with
   VNEG fixed at -0.25 V.

Leakage in the VDD to VNEG domain
   A 0.15 um by 0.5 um NMOS with VDD to VNEG across it leaked 52 nA at ff_hot, against 11 nA at
   0.13 um length, so the pull-downs to VNEG have minimum length and the pull-ups of 0.3 um
   length leak 1.1 nA instead of 6.3 nA (scratch deck of the top switch).

Level shifter loading VNEG
   The first level shifter of the top switch drew 12 to 37 fC from VNEG at each SMPT edge, which
   lifted VNEG by 50 to 90 mV. Pull-downs in series with a device gated from the VDD domain cut
   it to 5 to 8 fC an edge. A static level shifter for the pump's own switches took about 30 fC
   from VNEG at each clock edge, more than one stroke delivers, and VNEG reached only -0.13 V at
   tt. The pump's switch gates are now coupled through 20 fF MIM capacitors with cross-coupled
   clamps, because diode clamps had left their levels at 0 V at ss_cold and -0.39 V at ff_hot
   (scratch decks of the pump).

TOP dip read through the VCM source
   The first sampling testbench measured the charge of the TOP dip at R2 from the current of
   the VCM source, which also feeds the TOPL top switch and the comparator's INP, and read -0.29
   LSB at ss_cold and -1.23 LSB at ff_hot. The sampling network and split DAC are now one level
   (huesar10_dac) whose TOP top switch takes VCM on a pin of its own, so the testbench measures
   that switch alone through an ammeter. It reads -0.0015 LSB at ff_hot (``signoff run
   signoff/huesar10.toml`` at commit 153c8d9).

Operating point of the noise testbench
   The comparator's noise testbench of huesar10 also holds the split DAC, the top switches and
   the pump for the attenuation step, and its operating point needed gmin stepping, which
   signoff reported as a possibly unsettled node. A 1 TOhm shunt on every node
   (``.option rshunt=1e12``), as in the offset testbench, lets it converge directly; the noise
   referred to VIN at ff_hot stayed at 232 uV.

Systematic offset of the drawn comparator
   The converter's transitions lie about 0.2 LSB above the ideal ones at tt and 1.1 LSB above
   them at ff_hot. A bisection of the MSB decision on the core (a scratch copy of huesar8's
   offset testbench for huesar10) gives +0.21 mV at tt and +0.92 mV at ff_hot. The extracted
   comparator alone, with INN driven through 100 Ohm, decides where INN lies 0.42 mV (tt) and
   0.79 mV (ff_hot) below INP, while its schematic decides 0.03 mV below it at ff_hot (scratch
   bisection decks). The offset therefore comes from the drawn comparator, and the same cell
   sets huesar8's transitions. Making the three unequal pairs of extracted couplings inside the
   latch equal (CLKC to LATN and LATP, DN and DP to LATN and LATP) moved it only from 0.79 to
   0.66 mV at ff_hot, so most of it has another cause, not found yet. At ff_hot the 0.85 V level
   reads 965 against 967, at the edge of the 2 LSB row (``signoff run signoff/huesar10.toml``
   at commit 153c8d9). The comparator is huesar8's drawn cell and was left as it is; the item
   is listed in signoff/pending.
