Design review
=============

The plan of huesar8 was reviewed against its specification before design work started. A second set
of cases was raised later against the plan and the specification, a third against the layout, model
and crossing plan, a fourth against the drawn core and the droop fix, and the cases T1 to T6
against the plan of huesar10. Case C1 was found in the built converter. Each finding is kept below
with its failing case, its severity, the fix and the testbench or run that covers it.

The converter, block and model figures come from ``signoff run signoff/huesar8.toml`` in the
.ci/run of commit c828057, which simulates all six analog cells extracted from their layouts
(and the kit standard cells from the kit's layout) and ends in SIGNOFF PASS. The figures of
each block alone come from its own configuration in the same .ci/run, each SIGNOFF PASS. Every figure that depends on the comparator noise rests
on an estimate from .noise. A case that is still open stands in signoff/pending.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with the figures measured
   * - R1
     - With VIN also sampled on the LSB array, TOPL falls to about -0.37 V after sampling 0.85 V,
       and its top switch draws about 3 LSB of charge from VCM.
     - blocking
     - Only B7..B4 and BS sample VIN. B3..B0 and the termination stay on VSS while sampling.
     - convert, lowest TOPL 0.402 V (tt), 0.418 V (ss_cold), 0.377 V (ff_hot). The lowest TOP is
       0.058 V (tt), 0.057 V (ss_cold) and 0.069 V (ff_hot), a dip of a few ns at R2 after the
       0.85 V sample, while B6..B4 and BS reach VSS before B7 reaches VREF. With Catt the dip no
       longer reaches ground (it reached -0.16 to -0.19 V before). The charge that the dip draws
       through the top switch is -0.013 (tt), -0.012 (ss_cold) and -0.016 LSB (ff_hot) against
       the 0.05 LSB of the top_dip row (sampling), so the order of the transitions was kept. The
       0.85 V level converts to 241 at every corner.
   * - R2
     - A reset to SMPT = 0 and DAC = 0 in mid-conversion drives TOP to about -0.35 V.
     - serious
     - The reset state is SMPT = 1, SMP = 0, DEC = 0 and DAC = 0.
     - powerdown, EN falling in cycle 5 of a 0.85 V conversion. The lowest TOP after EN falls is
       0.085 V (tt) and 0.095 V (ff_hot), a short dip while the top switch turns on and the
       plates fall together (-0.107 V and -0.096 V before Catt). The testbench runs at the
       corners of its rows only.
   * - R3
     - The sample is frozen at F1, 750 ns after SMP rises, so a network sized for 1 us leaves
       about 1.2 LSB at ss_cold.
     - serious
     - 1/8 LSB of settling from R0 to F1 for the worst steps at ss_cold.
     - sampling, settle_lsb 0.0006 (tt), 0.00006 (ss_cold), -0.047 (ff_hot) against 0.125.
       convert takes the steps 0.45, 0.05, 0.85, 0.25 and 0.65 V.
   * - R4
     - The top switch runs subthreshold at ss_cold and leaks at ff_hot.
     - serious
     - An asymmetric stack of two short NMOS with half-size dummies (the TOP-side one split in
       minimum units) and a minimum PMOS helper for TOP above VCM. Three sizings left the droop
       at 0.67 to 0.81 LSB, so the fourth attempt (D1) added Catt, six units from TOP to VSS
       that hold TOP above 0.137 V, and widened the stack to 1.2 um on the TOP side and 1.8 um
       on the VCM side for the recovery (design notes).
     - sampling, on the extracted switches and cdac without the comparator: recovery_ns 10
       (tt), 103 (ss_cold), 4 (ff_hot) against 120. Droop over eight decisions -0.016 (tt),
       0.0001 (ss_cold) and 0.133 LSB (ff_hot) against 0.25, with TOP at 0.138 V in the droop
       window (0.799 LSB at ff_hot before Catt). The top switch's own row, on the extracted
       switch alone from 0.137 V, reads 0.159 LSB at ff_hot (D2).
   * - R5
     - The tracking delay of the transmission gate grows at mid-range, which distorts a sine
       by about 1.7 LSB at ss_cold.
     - serious
     - Transmission gate of 1 um channel length, whose lower threshold keeps it conducting at
       mid-range. The model samples VIN(t - tau(VIN)) from a table of five points.
     - sampling, spread 2.5 ns (tt), 6.9 ns (ss_cold), 1.9 ns (ff_hot) against 20 ns. The
       model bench measures 4.8 to 7.2 ns (tt), 22.4 to 29.3 ns (ss_cold) and 3.3 to 5.2 ns
       (ff_hot) over 0 to 0.9 V, and the model's sndr row with that delay reads 49.0 dB (tt),
       48.6 dB (ss_cold) and 48.9 dB (ff_hot) against 45 dB.
   * - R6
     - Capacitance from TOPL to TOP adds to the bridge, 0.27 LSB of boundary DNL per fF.
     - serious
     - Cb (5.85 um square) is sized from the extracted CpL (11.5 fF, and the extracted TOPL top
       switch) and Cx. TOP and TOPL meet only end to end at the bridge, 1.64 um apart, and never
       run side by side. Each group is closed by its VSS dummy ring on Metal5, and on TopMetal1
       everywhere but the MSB ring's north row, which is Catt on TOP.
     - Extracted Cx is 0.65 fF, of which about 0.39 fF is the bridge's own plate fringe, so the
       wiring adds about 0.26 fF against the 0.3 fF budget. cdac_dnl (cdac configuration, no top
       switch) reads -0.071 to 0.004 LSB (tt), -0.093 to 0.006 LSB (ss_cold) and -0.045 to
       0.003 LSB (ff_hot) against 0.3 LSB. The boundary DNL of the sampling testbench, with the
       extracted TOPL top switch, is +0.0007 (tt), -0.023 (ss_cold) and +0.030 LSB (ff_hot). The
       model's dnl row reads -0.109 to 0.172 LSB over the three corners against 0.5 LSB, with
       no missing code (L1 gives the figures).
   * - R7
     - 0.45 V lies on the 127 to 128 transition and allows only -2.0 LSB.
     - serious
     - The DC budget sums to 1.2 LSB and the startup conversion takes 0.25 V.
     - convert, 0.45 V gives 127 at every corner, and 0.25 V and 0.05 V, which lie 0.11 and
       0.22 LSB above a transition, one code low, because the converter's transitions lie 0.2 to
       0.4 LSB above the ideal ones (the MSB transition 0.90 mV above 0.45 V at tt). 0.85 V and
       0.65 V give their ideal codes. The largest error is -1 LSB against 2.
   * - R8
     - With the start-up branch open, a noise-free transient can sit at zero current and still
       pass a settling test.
     - serious
     - startup runs 10 us and prints the run length when the final current is below 0.5 uA,
       and repeats the start after a 20 ns EN low pulse.
     - startup, 0.220 us (tt), 0.329 us (ss_cold), 0.309 us (ff_hot) with the extracted bias and
       comparator, and 0.129 to 0.258 us over 20 mismatch samples at tt (startup_mismatch). The
       planted open start-up branch is caught by startup_time at tt (8.75 us) and ss_cold
       (10 us), but not at ff_hot (0.56 us), where leakage of the K branch starts the loop by
       itself. The bias configuration's row on the extracted bias alone gives 8.45 us, 10 us and
       0.53 us for the same fault. That miss is listed.
   * - R9
     - Comparator noise of 0.7 mV at tt leaves the SNDR stretch without margin at ff_hot.
     - minor
     - 0.6 mV rms at ff_hot referred to VIN.
     - comparator, estimate from .noise with VBN from the bias cell (D3) 187 uV (tt), 174 uV
       (ss_cold), 221 uV (ff_hot) at the comparator input, and 284, 262 and 339 uV referred to
       VIN through the attenuation on TOP. The model's sndr_stretch row, which rests on that
       estimate, reads 49.0 dB (tt), 48.6 dB (ss_cold) and 48.9 dB (ff_hot) against 47 dB.
   * - R10
     - Off currents rise about 2000 times from tt to ff_hot, so 10 nA at tt misses 1 uA at ff_hot.
     - minor
     - 1 nA budget at tt. The bpswitch PMOS pull-ups that are off in power-down have 0.3 um
       channels.
     - powerdown, 6.41 nA (tt) and 729 nA (ff_hot), so the 1 uA stretch row is met and the 1 nA
       budget at tt is missed. The comparator tail carries most of the current at ff_hot.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with the figures measured
   * - S1
     - The bottom plates stay on VIN until R2, 250 ns after the sample at F1. An input that
       falls by 0.8 V in that window takes the floating TOP below ground, and the top switches
       leak charge from VCM into the sample.
     - serious
     - The port table and user guide require VIN to stay within 0.1 V of its sampled value
       until R2. The design is unchanged.
     - inputstep, a -0.1 V step 10 ns after F1 moves the sample by -0.0003 (tt), 0 (ss_cold)
       and -0.0035 LSB (ff_hot), against 0.125 LSB. The forbidden -0.8 V step moves it by
       -0.012 LSB at tt and -1.22 LSB at ff_hot (-1.2 and -21 LSB before Catt).
   * - S2
     - A B3..B0 plate or wire coupled straight to TOP acts through the bridge with a weight of
       one sixteenth, 0.32 LSB of boundary DNL per fF, more than the coupling from TOPL.
     - serious
     - The LSB group lies apart from the MSB group, and no B3..B0 or TOPL wire enters the MSB
       group. Its bottom-plate tracks run under the LSB group on Metal4 and Metal3, shielded by
       the Metal5 band, and the substrate is tied to VSS by a P+ ring.
     - lsb_coupling (cdac configuration), 0 fF from each of B3..B0 to TOP in the extracted
       netlist against 0.1 fF, so nothing is taken off Cb for it. With the switches extracted
       too, the bpswitch carries 1.26 fF of wiring on BOT (bot_load, against 2 fF) and the top
       switch 1.05 fF on TOP (top_load, against 2 fF), and neither cell has a wire of the other
       net, so no B3..B0 to TOP path is added inside a block. The boundary DNL of the sampling
       testbench with the extracted switches is +0.0007 (tt), -0.023 (ss_cold) and +0.030 LSB
       (ff_hot). The wiring between the blocks is not drawn yet.

Cases of the layout review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with the figures measured
   * - L1
     - Each fF from a bottom plate to TOP adds to that bit's weight, and one LSB is 3 fF. With
       1 fF on each of B7..B4, code 127 is only a third of an LSB wide, and a row on the 16-code
       boundaries alone would not see it.
     - serious
     - The MSB units have the same top-plate mesh and the same bottom-plate route, so their
       coupling to TOP scales with the unit count and changes only the gain. The cdac row
       judges the DNL of every code from the extracted weights.
     - msb_coupling (cdac configuration), 0.748 to 0.823 fF a unit, each bit within -0.044 to
       +0.061 fF of its unit count times the mean, against 0.1 fF. The Catt row's mesh bars add
       to the units of the core's north row, which is why B5 carries the most. cdac_dnl, worst
       -0.093 LSB (ss_cold) over codes 1 to 254 against 0.3 LSB. The model's dnl row, on the
       weights that the model bench measures by stepping each bottom plate of the extracted
       cdac, reads -0.094 to 0.125 LSB (tt), -0.094 to 0.078 LSB (ss_cold) and -0.109 to
       0.172 LSB (ff_hot) against 0.5 LSB, with no missing code. At codes 63, 127 and 191 the
       model reads -0.031, 0.000 and -0.031 LSB (tt), -0.016, -0.063 and -0.016 LSB (ss_cold)
       and +0.094, +0.031 and 0.000 LSB (ff_hot), a few steps of the 1/64 LSB counting
       resolution of the ramp of 64 hits a code.
   * - L2
     - Exchanging a B3 unit with a dummy keeps every net on the same devices, so LVS would
       still match and the planted layout fault could not fail.
     - serious
     - The fault straps the bottom plate of one B3 unit to the dummy VSS net.
     - The fault cdac_b3_strapped of the cdac configuration is caught by lvs (seven units on B3
       and a TOPL to VSS capacitor that the schematic lacks).
   * - L3
     - An ideal 8-bit quantiser gives 49.4 dB for the model's -0.5 dBFS sine, not the 49.9 dB
       of a full-scale sine, so a correct SNDR routine would fail its test or need a tolerance
       that hides half a dB.
     - moderate
     - The test expects 49.4 dB for the -0.5 dBFS sine and 49.9 dB for a full-scale sine, each
       within 0.1 dB.
     - tests/test_linearity.py, run by pytest in ``make check``: the ideal quantiser gives
       49.50 dB for 4096 samples of 1945 cycles at -0.5 dBFS and 49.81 dB at full scale. The
       same file checks that a signal off by a factor of 2 reads 6.02 dB higher, that a swapped
       signal bin turns the figure round, and that a known bridge error gives the DNL of the
       bridge equation in sign and size.

Cases of the drawn-core review
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with the figures measured
   * - D1
     - The attenuation capacitor adds 35% to the capacitance that the top switch recharges, so
       at ss_cold its recovery would go from 109.5 ns to about 148 ns against 120 ns, and the
       settling of the 0.85 V conversion after 0.05 V and of the start-up conversion would lose
       their margin.
     - serious
     - Catt of six units, drawn as the north row of the MSB ring, with the top switch widened
       from 0.6 um and 1.2 um to 1.2 um on the TOP side and 1.8 um on the VCM side. The widths
       were chosen on the sampling bench at ss_cold and ff_hot among five pairs (design notes,
       fourth attempt). Widening the TOP side alone was not enough, because while TOP recovers
       from above VCM the VCM side is the stack's source.
     - sampling at ss_cold with the extracted cdac and switches: top_recovery 103 ns against
       120 ns, sampling_settling 0.00006 LSB against 0.125 LSB; at ff_hot top_droop 0.133 LSB
       against 0.25 LSB. convert at ss_cold: every level within -1 to 0 LSB, the start-up
       conversion -1 LSB, against 2 LSB.
   * - D2
     - A fixed capacitor at 0.04 V through the extracted top switch keeps reading about
       0.8 LSB, because Catt lies outside the cell.
     - minor
     - The top switch's own row starts its 1.13 pF capacitor at 0.137 V, TOP's lowest level
       with Catt (benches/topswitch_droop.sp, which fails when TOP does not start there).
     - topswitch_droop (topswitch configuration): 0.0025 LSB (tt), 0.0002 LSB (ss_cold) and
       0.159 LSB (ff_hot) against 0.25 LSB, next to top_droop at 0.133 LSB at ff_hot in the
       converter's sampling bench.
   * - D3
     - The comparator bench and the model's noise deck fed VBN from an ideal 1 uA into one
       diode, which ran the preamplifier at about 9.3 uA at tt instead of the 6.3 uA that the
       bias cell gives, so the gain and noise rows were judged at the wrong bias.
     - serious
     - Both take VBN from the bias cell, now the extracted one, on the same supply as the
       comparator. The startup bench also prints the reference current at the diode's own drain
       voltage, and the convert bench the power of each supply.
     - comparator, with VBN of 0.262 V (tt), 0.326 V (ss_cold) and 0.191 V (ff_hot) from the
       extracted bias: comparator_gain 5.95, 5.35 and 5.97 (5.43 at ff_hot and 1.08 V) against
       5, where the stand-in gave 7.35, 8.95 and 5.72; comparator_noise 187, 174 and 221 uV;
       the comparator draws 6.4, 3.5 and 11.8 uA in reset. The model's sndr, with that noise
       referred to VIN, reads 49.0, 48.6 and 48.9 dB against 45 dB. startup: 1.00, 0.62 and
       1.60 uA in the sense device, and 0.66, 0.42 and 1.11 uA at the diode's own drain
       voltage. convert: VDDA 10.29 uW, VREF 0.197 uW and VCM -0.006 uW at tt.

Cases found in the converter
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with the figures measured
   * - C1
     - Fast, 125 C, 1.08 V: TOPL reaches 1.25 V, the TOPL switch's PMOS helper conducts, and
       code 127 is 1.58 LSB wide.
     - serious
     - The TOPL switch, toplswitch, has no helper.
     - trial_dnl_low_supply (trialdnl): +0.037 and +0.068 LSB against 0.5 LSB.

Cases of the huesar10 review
----------------------------

huesar10 was reviewed with the drawn core of huesar8, before its cells were designed. Its figures
come from ``signoff run signoff/huesar10.toml`` in the .ci/run of commit 4a8553b, with
huesar10's own cells simulated from their schematics and the bias and comparator from their
extracted layouts. That run ends in SIGNOFF OPEN, with the model and offset rows listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with the figures measured
   * - T1
     - With about 5 pF on TOP, huesar8's top switch would leave about 16 LSB unsettled at F1 of
       the start-up conversion at ss_cold, a switch wide enough for the recovery would droop
       about 4 LSB at ff_hot, and B9 drives twice B7's load in a 208 ns window.
     - blocking
     - topswitch10: one 1.5 um by 0.2 um NMOS whose gate is held at VNEG while holding, from the
       charge pump vneg clocked by CLK and stopped in power-down, a minimum PMOS helper for TOP
       above VCM, and a long PMOS dummy on the opposite phase. Unit bottom-plate switches with
       minimum VREF and VSS devices, 16 of them on B9.
     - sampling10: top10_recovery 0.00003 LSB at ss_cold (time constant 69.5 ns) against 0.125
       LSB, b9_settling -0.00004 LSB at ss_cold, top10_droop 0.061 LSB at ff_hot with TOP at
       0.017 V and the gate at -0.239 V. convert10: startup10_conversion 0, 0 and -1 LSB and
       levels10 within -1 to 0 LSB at ss_cold; vneg_start -0.222, -0.202 and -0.228 V at the
       first sampling instant.
   * - T2
     - One switch size for every plate, four times huesar8's, leaves about 8 ns of tracking
       spread at ss_cold, 0.3 LSB rms of distortion against the 56 dB budget.
     - serious
     - bpswitch10, one unit switch per unit capacitor of the sampling plates (16 on B9, 1 on
       S), with a transmission gate of 1 um by 0.5 um and 3 um by 0.5 um, so every plate
       tracks with the same time constant.
     - sampling10: tracking10_spread 1.03 ns (tt), 2.98 ns (ss_cold) and 1.24 ns (ff_hot)
       against 4 ns. sndr10 at ss_cold is not measured until huesar10's model is built
       (signoff/pending).
   * - T3
     - Catt multiplies the comparator noise referred to VIN to about 0.4 LSB at ff_hot against
       0.3 LSB, and more preamplifier current in the shared cell would change huesar8's rows.
     - serious
     - No attenuation on TOP (T1), and huesar8's comparator is kept only while its noise
       referred to VIN stays under 0.26 mV at ff_hot.
     - comparator10, an estimate from .noise referred to VIN through the measured attenuation
       on TOP (0.953, 0.955 and 0.951): 196 uV (tt), 182 uV (ss_cold) and 232 uV (ff_hot)
       against 260 uV, so huesar10 keeps huesar8's comparator, whose rows did not change.
   * - T4
     - Off trim capacitors float on leaking switches and drain while the LSB decisions lift
       TOPL at ff_hot, which step-response weights cannot see, and a code chosen at every
       corner would hide it.
     - serious
     - The code is chosen once at tt and held (spice/huesar10_trim.spice, checked by trim_held).
       Each trim switch is three 0.5 um by 0.13 um NMOS in series, which leak 0.35 to 0.42 nA
       at ff_hot against 1.1 to 1.75 nA for one minimum device (design notes).
     - trim10: trim_held 0 at tt; trimmed_dnl10 from the weights with code 16 within -0.034 to
       0.010 LSB at the three corners, where code 16 is also the best code; boundary10_hot 0 LSB
       for codes 511 and 512 from a transistor ramp of 19 conversions in steps of 0.2 LSB at
       ff_hot. convert10: levels10 -2 to 0 LSB at the three corners.
   * - T5
     - A converter run for each of 20 mismatch samples at three corners would add about
       300 CPU-minutes to CI.
     - minor
     - The mismatch search runs on the cdac10 weights alone (8 s of ngspice a sample); CI runs
       the transistor conversions only at the nominal corners.
     - trim10's 20 samples at tt. The .ci/run of commit 4a8553b took 27.7 minutes and
       170 CPU-minutes on 8 cores for both converters and the block configurations.
   * - T6
     - huesar8's 5.6 um unit would give a DNL sigma of 0.32 LSB at code 512, which the bridge
       trim cannot correct.
     - serious
     - A unit of 10 um square (151.6 fF), so TOP carries about 5 pF, with every switch scaled
       with it.
     - dnl10_mismatch over 20 samples of the kit's MIM mismatch, each trimmed at tt:
       -0.268 to 0.249 LSB against 0.5 LSB, with codes 15 to 18 chosen.
