Design review
=============

The plan of huesar8 was reviewed against its specification before design work started, and a
second set of cases was raised later against the plan and the specification. Each finding is
kept below with its failing case, its severity, the fix and the testbench or run that covers it.
The figures come from the schematic netlists with junction areas and estimated wire loads,
simulated by ``signoff run signoff/huesar8.toml`` in the .ci/run of commit f9ceaaf. The input
step figures at the forbidden 0.8 V step are printed by the same inputstep runs. A case marked "not built yet" stands in signoff/pending.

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
     - convert, lowest TOPL 0.372 V (tt), 0.380 V (ss_cold), 0.365 V (ff_hot). The lowest TOP is
       -0.150 V (tt), -0.155 V (ss_cold) and -0.130 V (ff_hot), a dip of a few ns at R2 after
       the 0.85 V sample, while B6..B4 and BS reach VSS before B7 reaches VREF. The 0.85 V level
       converts to 241 at every corner.
   * - R2
     - A reset to SMPT = 0 and DAC = 0 in mid-conversion drives TOP to about -0.35 V.
     - serious
     - The reset state is SMPT = 1, SMP = 0, DEC = 0 and DAC = 0.
     - powerdown, EN falling in cycle 5 of a 0.85 V conversion. The lowest TOP after EN falls is
       -0.101 V (tt), -0.106 V (ss_cold) and -0.092 V (ff_hot), a short dip while the top switch
       turns on and the plates fall together.
   * - R3
     - The sample is frozen at F1, 750 ns after SMP rises, so a network sized for 1 us leaves
       about 1.2 LSB at ss_cold.
     - serious
     - 1/8 LSB of settling from R0 to F1 for the worst steps at ss_cold.
     - sampling, settle_lsb 0.0006 (tt), -0.0030 (ss_cold), -0.047 (ff_hot) against 0.125.
       convert takes the steps 0.45, 0.05, 0.85, 0.25 and 0.65 V.
   * - R4
     - The top switch runs subthreshold at ss_cold and leaks at ff_hot.
     - serious
     - Two short NMOS in series with half-size dummies and a minimum PMOS helper for TOP above
       VCM, sized in the sampling testbench.
     - sampling, recovery_ns 14 (tt), 114.5 (ss_cold), 5 (ff_hot) against 120. Droop over eight
       decisions 0.806 LSB at ff_hot against a 0.25 LSB budget, so this is still open and listed.
       The levels row holds at ff_hot.
   * - R5
     - The tracking delay of the transmission gate grows at mid-range, which distorts a sine
       by about 1.7 LSB at ss_cold.
     - serious
     - Transmission gate of 1 um channel length, whose lower threshold keeps it conducting at
       mid-range. The model is to sample VIN(t - tau(VIN)).
     - sampling, spread 2.4 ns (tt), 14.3 ns (ss_cold), 1.8 ns (ff_hot) against 20 ns. The
       model bench is not built yet.
   * - R6
     - Capacitance from TOPL to TOP adds to the bridge, 0.27 LSB of boundary DNL per fF.
     - serious
     - Cb is sized from the wire estimates and TOPL is to be shielded by a VSS line.
     - sampling, boundary DNL 0.025 (tt), 0.027 (ss_cold), 0.029 (ff_hot) LSB with the
       estimates in place. The extracted cdac and the model's DNL are not built yet.
   * - R7
     - 0.45 V lies on the 127 to 128 transition and allows only -2.0 LSB.
     - serious
     - The DC budget sums to 1.2 LSB and the startup conversion takes 0.25 V.
     - convert, 0.45 V gives 128 (tt and ff_hot) and 127 (ss_cold).
   * - R8
     - With the start-up branch open, a noise-free transient can sit at zero current and still
       pass a settling test.
     - serious
     - startup runs 10 us and prints the run length when the final current is below 0.5 uA,
       and repeats the start after a 20 ns EN low pulse.
     - startup, 0.28 us (tt), 0.26 us (ss_cold), 0.31 us (ff_hot). The planted open start-up
       branch gives 8.4 us at tt and 10 us at ss_cold, but 0.55 us at ff_hot, where leakage of
       the K branch starts the loop by itself. That miss is listed.
   * - R9
     - Comparator noise of 0.7 mV at tt leaves the SNDR stretch without margin at ff_hot.
     - minor
     - 0.6 mV rms at ff_hot referred to VIN.
     - comparator, estimate from .noise 167 uV (tt), 131 uV (ss_cold), 228 uV (ff_hot). The
       model's SNDR is not built yet.
   * - R10
     - Off currents rise about 2000 times from tt to ff_hot, so 10 nA at tt misses 1 uA at ff_hot.
     - minor
     - 1 nA budget at tt.
     - powerdown, 7.6 nA (tt), 0.58 nA (ss_cold), 1032 nA (ff_hot). The 1 nA budget and the
       1 uA stretch are both missed. The comparator tail and the bpswitch logic carry most of
       the current.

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
     - inputstep, a -0.1 V step 10 ns after F1 moves the sample by -0.002 (tt), -0.0001
       (ss_cold) and -0.009 LSB (ff_hot), against 0.125 LSB. The forbidden -0.8 V step moves it
       by -0.9 LSB at tt and -18 LSB at ff_hot.
   * - S2
     - A B3..B0 plate or wire coupled straight to TOP acts through the bridge with a weight of
       one sixteenth, 0.32 LSB of boundary DNL per fF, more than the coupling from TOPL.
     - serious
     - TOP is to be shielded from every B3..B0 plate and wire, the MSB wire coupling matched to
       8:4:2:1, and the rest counted when Cb is sized. The rule is written in the cdac schematic,
       whose estimates hold 0.05 fF from each B3..B0 wire to TOP.
     - Not built yet. The drawn cdac and its extracted weights are listed.
