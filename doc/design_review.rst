Design review
=============

The plan of huesar8 was reviewed against its specification before design work started. A second
set of cases was raised later against the plan and the specification, and a third against the
layout, model and crossing plan. Each finding is kept below with its failing case, its severity,
the fix and the testbench or run that covers it.

The converter, block and model figures come from ``signoff run signoff/huesar8.toml`` at
commit e8b329e, which simulates the extracted cdac and the schematic netlists (with junction
areas) of every other block. The cdac figures come from ``signoff run signoff/cdac.toml`` at the
same commit, which ends in SIGNOFF PASS. Every figure that depends on the comparator noise rests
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
     - convert, lowest TOPL 0.371 V (tt), 0.378 V (ss_cold), 0.367 V (ff_hot). The lowest TOP is
       -0.178 V (tt), -0.185 V (ss_cold) and -0.156 V (ff_hot), a dip of a few ns at R2 after
       the 0.85 V sample, while B6..B4 and BS reach VSS before B7 reaches VREF. The charge that
       the dip draws through the top switch is -0.0008 (tt), -0.00001 (ss_cold) and -0.015 LSB
       (ff_hot) against the 0.05 LSB of the top_dip row (sampling), so the order of the
       transitions was kept. The 0.85 V level converts to 241 at every corner.
   * - R2
     - A reset to SMPT = 0 and DAC = 0 in mid-conversion drives TOP to about -0.35 V.
     - serious
     - The reset state is SMPT = 1, SMP = 0, DEC = 0 and DAC = 0.
     - powerdown, EN falling in cycle 5 of a 0.85 V conversion. The lowest TOP after EN falls is
       -0.107 V (tt) and -0.096 V (ff_hot), a short dip while the top switch turns on and the
       plates fall together. The testbench runs at the corners of its rows only.
   * - R3
     - The sample is frozen at F1, 750 ns after SMP rises, so a network sized for 1 us leaves
       about 1.2 LSB at ss_cold.
     - serious
     - 1/8 LSB of settling from R0 to F1 for the worst steps at ss_cold.
     - sampling, settle_lsb 0.0006 (tt), -0.0037 (ss_cold), -0.047 (ff_hot) against 0.125.
       convert takes the steps 0.45, 0.05, 0.85, 0.25 and 0.65 V.
   * - R4
     - The top switch runs subthreshold at ss_cold and leaks at ff_hot.
     - serious
     - An asymmetric stack of two short NMOS (0.6 um on the TOP side, 1.2 um on the VCM side)
       with half-size dummies (the TOP-side one split in two minimum units) and a minimum PMOS
       helper for TOP above VCM, sized in the sampling testbench over three recorded attempts
       (design notes).
     - sampling, recovery_ns 14 (tt), 109.5 (ss_cold), 5 (ff_hot) against 120. Droop over eight
       decisions 0.799 LSB at ff_hot with the extracted cdac against a 0.25 LSB budget, after
       three recorded attempts (0.806, 0.692 and 0.667 LSB on the schematic cdac with wire
       estimates), so this is still open and listed. The levels row holds at ff_hot.
   * - R5
     - The tracking delay of the transmission gate grows at mid-range, which distorts a sine
       by about 1.7 LSB at ss_cold.
     - serious
     - Transmission gate of 1 um channel length, whose lower threshold keeps it conducting at
       mid-range. The model samples VIN(t - tau(VIN)) from a table of five points.
     - sampling, spread 2.5 ns (tt), 15.9 ns (ss_cold), 1.9 ns (ff_hot) against 20 ns. The
       model bench measures 7.7 to 10.1 ns (tt), 47.4 to 63.2 ns (ss_cold) and 4.5 to 6.4 ns
       (ff_hot) over 0 to 0.9 V, and the model's sndr row with that delay reads 49.3 dB (tt),
       48.3 dB (ss_cold) and 49.2 dB (ff_hot) against 45 dB.
   * - R6
     - Capacitance from TOPL to TOP adds to the bridge, 0.27 LSB of boundary DNL per fF.
     - serious
     - Cb (5.84 um square) is sized from the extracted CpL (11.5 fF, and 1.9 fF of the TOPL top
       switch) and Cx. TOP and TOPL meet only end to end at the bridge, 1.64 um apart, and never
       run side by side. Each group is closed by its VSS dummy ring on TopMetal1 and Metal5.
     - Extracted Cx is 0.65 fF, of which about 0.39 fF is the bridge's own plate fringe, so the
       wiring adds about 0.26 fF against the 0.3 fF budget. cdac_dnl (cdac configuration) reads
       -0.023 to 0.002 LSB (tt), -0.045 to 0.003 LSB (ss_cold) and -0.001 to 0.012 LSB (ff_hot)
       against 0.3 LSB. The boundary DNL of the sampling testbench is -0.002 (tt), -0.023
       (ss_cold) and +0.026 LSB (ff_hot). The model's dnl row reads -0.094 to 0.110 LSB over
       the three corners against 0.5 LSB, with no missing code (L1 gives the figures).
   * - R7
     - 0.45 V lies on the 127 to 128 transition and allows only -2.0 LSB.
     - serious
     - The DC budget sums to 1.2 LSB and the startup conversion takes 0.25 V.
     - convert, 0.45 V gives 127 (tt and ss_cold) and 128 (ff_hot), and every other level its
       ideal code.
   * - R8
     - With the start-up branch open, a noise-free transient can sit at zero current and still
       pass a settling test.
     - serious
     - startup runs 10 us and prints the run length when the final current is below 0.5 uA,
       and repeats the start after a 20 ns EN low pulse.
     - startup, 0.278 us (tt), 0.264 us (ss_cold), 0.308 us (ff_hot), and 0.237 to 0.302 us over
       20 mismatch samples at tt (startup_mismatch). The planted open start-up branch is caught
       by startup_time at tt (8.4 us) and ss_cold (10 us), but not at ff_hot (0.55 us), where
       leakage of the K branch starts the loop by itself. That miss is listed.
   * - R9
     - Comparator noise of 0.7 mV at tt leaves the SNDR stretch without margin at ff_hot.
     - minor
     - 0.6 mV rms at ff_hot referred to VIN.
     - comparator, estimate from .noise 167 uV (tt), 131 uV (ss_cold), 228 uV (ff_hot). The
       model's sndr_stretch row, which rests on that estimate, reads 49.3 dB (tt), 48.3 dB
       (ss_cold) and 49.2 dB (ff_hot) against 47 dB.
   * - R10
     - Off currents rise about 2000 times from tt to ff_hot, so 10 nA at tt misses 1 uA at ff_hot.
     - minor
     - 1 nA budget at tt. The bpswitch PMOS pull-ups that are off in power-down have 0.3 um
       channels.
     - powerdown, 6.6 nA (tt) and 737 nA (ff_hot), so the 1 uA stretch row is met and the 1 nA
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
     - inputstep, a -0.1 V step 10 ns after F1 moves the sample by -0.002 (tt), -0.00004
       (ss_cold) and -0.012 LSB (ff_hot), against 0.125 LSB. The forbidden -0.8 V step moves it
       by -1.2 LSB at tt and -21 LSB at ff_hot.
   * - S2
     - A B3..B0 plate or wire coupled straight to TOP acts through the bridge with a weight of
       one sixteenth, 0.32 LSB of boundary DNL per fF, more than the coupling from TOPL.
     - serious
     - The LSB group lies apart from the MSB group, and no B3..B0 or TOPL wire enters the MSB
       group. Its bottom-plate tracks run under the LSB group on Metal4 and Metal3, shielded by
       the Metal5 band, and the substrate is tied to VSS by a P+ ring.
     - lsb_coupling (cdac configuration), 0 fF from each of B3..B0 to TOP in the extracted
       netlist against 0.1 fF, so nothing is taken off Cb for it.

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
     - msb_coupling (cdac configuration), 0.748 to 0.762 fF a unit, each bit within -0.011 to
       +0.016 fF of its unit count times the mean, against 0.1 fF. cdac_dnl, worst -0.045 LSB
       (ss_cold) over codes 1 to 254 against 0.3 LSB. The model's dnl row, on the weights
       that the model bench measures by stepping each bottom plate of the extracted cdac, reads
       -0.094 to 0.078 LSB (tt), -0.078 to 0.062 LSB (ss_cold) and -0.094 to 0.110 LSB
       (ff_hot) against 0.5 LSB, with no missing code. At codes 63, 127 and 191 the model
       reads -0.031, -0.031 and +0.031 LSB (tt), -0.016, -0.031 and +0.016 LSB (ss_cold) and
       +0.063, -0.015 and +0.000 LSB (ff_hot), within the 1/64 LSB counting resolution of the
       ramp of 64 hits a code.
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
