Crossings
=========

The three corners of the specification move process, supply, temperature and passives together.
ss_cold puts slow transistors with the high-resistance, high-capacitance passives at 1.08 V and
-40 C, and ff_hot puts fast transistors with the low passives at 1.32 V and 125 C. A crossing
combines extremes that those corners keep apart but that the specification's ranges allow. Each
block testbench runs once at every crossing, and the whole converter converts its five levels
once at every crossing. The trialdnl testbench, which reads the width of codes 15 and 127 from
the converter's own trial sequence, also runs with typical, slow and fast transistors at each
end of the supply and temperature ranges. These runs are too long for CI and are kept out of
it.

Crossing corners
----------------

The crossing configuration, crossings/crossings.toml, includes signoff/huesar8.toml and adds
three corners to the locked ones. It lies outside signoff/, so CI never runs it, and it adds no
row. ss_cold is the locked corner of that name.

.. list-table::
   :header-rows: 1
   :widths: 14 8 12 10 12 44

   * - Corner
     - MOS
     - VDDA, VDDD
     - Temperature
     - rppd, cap_cmim
     - What it tests
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - slow and cold: start-up strength, top-switch conductance, settling and decision time
   * - ff_hot_1v08
     - ff
     - 1.08 V
     - 125 C
     - bcs
     - fast and hot at the low supply: the most leakage against the least gate drive and
       headroom, and the lowest preamplifier gain
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - slow transistors against low passives
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 125 C
     - wcs
     - fast transistors against high passives

For ss_cold_bcs the slow transistors stay at 1.08 V and -40 C, where their thresholds are
highest and the supply is lowest. The low-resistance rppd then raises the reference current and
every current mirrored from it (0.77 uA against 0.62 uA at ss_cold) and lowers the preamplifier
load, so start-up, headroom and gain are tested with the slowest devices carrying more current.

For ff_hot_wcs the fast transistors stay at 1.32 V and 125 C, where every leakage is largest.
The high-resistance rppd lowers the reference current (1.32 uA against 1.60 uA at ff_hot in the
startup testbench), so the start-up and the leakage rows see the weakest current against the
strongest leakage, and the high cap_cmim gives the slowest DAC with the fastest switches.

Running the crossings
---------------------

Run them from the project's root after ``make build``::

   make crossings

The target runs ``signoff sim crossings/crossings.toml`` with the testbenches startup,
comparator, sampling, offset and powerdown at the four corners (``--samples 0``, two runs side
by side), then the convert testbench at the four corners. It then runs trialdnl at the tt,
ss_cold and ff_hot corners, each with its passives, at 1.08 V and at 1.32 V (VDDA and VDDD
together) and at -40 C and 125 C, and prints the four tables. The runs and their logs are kept
in build/crossings/blocks, build/crossings/convert, build/crossings/trialdnl_1.08 and
build/crossings/trialdnl_1.32. It took 26.5 minutes and 51 CPU-minutes with two runs side by
side. A missed row does not stop the target, so every testbench runs, and the
target fails at the end.

Note the following when you read the tables.

* ``signoff sim --corner`` judges every row at the corners it is given, also the rows that the
  specification holds to tt (levels_typical, power and powerdown). At a crossing, compare the
  power-down current with the 1 uA stretch limit and read the power as information.
* The offset testbench runs without mismatch at the crossings, so it prints the systematic offset
  of the comparator and the top-switch injection. The 20-sample offset row applies at tt.
* The row comparator_gain_low_supply sets VDDA to 1.08 V, so it repeats the comparator run at
  each crossing. At the ss corners and at ff_hot_1v08 the repeat is the same run.
* The trialdnl table names each run by its corner and the supply and temperature set on it, so
  ``ss_cold temp=125.0`` means slow transistors with the high passives at 125 C. Its row,
  trial_dnl_low_supply, is titled for the fast, hot, low-supply run that CI makes, but the
  same limit applies to every run.

Results
-------

Every figure below comes from ``make crossings`` with the circuits and testbenches of commit
c828057, with all six drawn analog cells (cdac, comparator, bias, bottom-plate switch, top
switch and TOPL switch) extracted from their layouts and the kit standard cells extracted from
the kit's layout, as in CI. Limits are those of the rows in signoff/huesar8.toml and the
specification.

Block testbenches
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (testbench)
     - Limit
     - ss_cold
     - ff_hot_1v08
     - ss_cold_bcs
     - ff_hot_wcs
   * - settle_us (startup)
     - 1 us
     - 0.329
     - 0.368
     - 0.285
     - 0.308
   * - iref_ua (startup, sense device)
     -
     - 0.623
     - 1.431
     - 0.766
     - 1.319
   * - reference current at the diode's own drain voltage (startup), uA
     -
     - 0.416
     - 1.034
     - 0.523
     - 0.886
   * - gain (comparator)
     - 5 or more
     - 5.35
     - 5.43
     - 5.29
     - 6.17
   * - tdec_ns (comparator)
     - 50 ns
     - 0.88
     - 0.68
     - 0.88
     - 0.43
   * - errors (comparator)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - noise_uv (comparator, .noise estimate)
     - 600 uV
     - 174
     - 234
     - 175
     - 216
   * - settle_lsb (sampling)
     - 0.125 LSB
     - 0.00006
     - -0.0496
     - 0.00006
     - -0.0470
   * - recovery_ns (sampling)
     - 120 ns
     - 103
     - 9.5
     - 85.5
     - 4.5
   * - droop_lsb (sampling)
     - 0.25 LSB
     - 0.0001
     - 0.099
     - 0.0002
     - 0.111
   * - track_spread_ns (sampling)
     - 20 ns
     - 6.88
     - 2.45
     - 5.50
     - 2.10
   * - boundary_dnl_lsb (sampling)
     - 0.3 LSB
     - -0.023
     - 0.028
     - 0.041
     - -0.032
   * - topl_settle_lsb (sampling), TOPL's distance from VCM at F1 of the 0.85 to 0.05 V step,
       as charge
     -
     - 0.00000003
     - 0.0000002
     - 0.00000004
     - 0.0000014
   * - dip_lsb (sampling)
     - 0.05 LSB
     - -0.012
     - -0.016
     - -0.014
     - -0.013
   * - offset_mv (offset, no mismatch)
     -
     - 0.68
     - 1.27
     - 0.68
     - 1.46
   * - current_na (powerdown)
     - 1000 nA (stretch)
     - 0.54
     - 687
     - 0.54
     - 729

Whole converter
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (convert)
     - Limit
     - ss_cold
     - ff_hot_1v08
     - ss_cold_bcs
     - ff_hot_wcs
   * - codes for 0.25, 0.45, 0.05, 0.85, 0.25 and 0.65 V (ideal 71, 128, 14, 241, 71, 184)
     -
     - 70, 127, 13, 241, 70, 184
     - 70, 127, 13, 241, 70, 184
     - 70, 127, 14, 241, 70, 184
     - 70, 127, 13, 241, 70, 184
   * - err_lsb, five levels
     - 2 LSB
     - -1 to 0
     - -1 to 0
     - -1 to 0
     - -1 to 0
   * - first_err_lsb, 1 us after EN
     - 2 LSB
     - -1
     - -1
     - -1
     - -1
   * - power_uw (VDDA, VREF and VCM)
     - (60 uW at tt)
     - 5.70
     - 15.31
     - 6.84
     - 17.00
   * - lowest TOP (V)
     -
     - 0.057
     - 0.088
     - 0.061
     - 0.064
   * - lowest TOPL (V)
     -
     - 0.418
     - 0.402
     - 0.418
     - 0.378

0.45 V lies exactly on the 127 to 128 transition, and 0.25 V and 0.05 V lie 0.11 LSB and
0.22 LSB above theirs. The converter's transitions lie a fraction of an LSB above the ideal
ones (the offset row above, without mismatch, gives 0.68 to 1.46 mV at the MSB), so those
levels read one code low. The largest error at every crossing is -1 LSB against 2 LSB.

Code widths
~~~~~~~~~~~

trialdnl prints the DNL of code 15 and of code 127. Each pair below is in that order, against
a limit of 0.5 LSB.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Transistors and passives
     - 1.08 V, -40 C
     - 1.08 V, 125 C
     - 1.32 V, -40 C
     - 1.32 V, 125 C
   * - tt, typical passives
     - +0.000, +0.011
     - +0.007, +0.033
     - +0.004, +0.017
     - +0.006, +0.029
   * - ss, wcs passives
     - -0.027, -0.018
     - -0.019, -0.001
     - -0.026, -0.017
     - -0.019, -0.001
   * - ff, bcs passives
     - +0.036, +0.051
     - +0.037, +0.068
     - +0.038, +0.057
     - +0.033, +0.054

The widest code is 127 with fast transistors at 125 C and 1.08 V, the ff_hot_1v08 crossing,
which is the run of the row trial_dnl_low_supply in CI. With fast transistors both codes read
0.03 to 0.07 LSB wide at both supplies and both temperatures.

Misses and changes
------------------

No row misses its limit at a crossing, and trialdnl meets its limit at all twelve runs.
``signoff sim --corner`` also judges the powerdown row,
whose 100 nA limit the specification sets at tt alone, at the crossings, and reports it as
missed at ff_hot_1v08 (687 nA) and ff_hot_wcs (729 nA). Against the 1 uA stretch limit for the
fast and hot corner both are met, so the target ends with an error on a row that does not apply
there. That is the only failure that the target reports.

The top-plate droop, which missed its row at both fast crossings with the first design (0.642
and 0.551 LSB at commit 5df6466), now meets it: 0.099 LSB at ff_hot_1v08 and 0.111 LSB at
ff_hot_wcs, with the attenuation capacitor of the fourth attempt (design notes). TOP's lowest
level during the droop window is 0.137 to 0.139 V at every crossing.

The preamplifier gain is now lowest at ss_cold_bcs (5.29), because the comparator bench takes
VBN from the bias cell (design review, D3): the low-resistance rppd raises the bias current
there but lowers the loads of the preamplifier. With the stand-in bias the lowest gain was at
ff_hot_1v08 (5.37), which is why the row comparator_gain_low_supply runs at ff_hot with VDDA at
1.08 V. It reads 5.43 now. ss_cold_bcs is not a corner of the specification, so its gain stays
a crossing figure; ss_cold gives 5.35 in CI.

The boundary DNL lies within -0.032 LSB (ff_hot_wcs) and +0.041 LSB (ss_cold_bcs), inside its
0.3 LSB budget. In the last decisions TOPL rises to about 1.25 V, above a 1.08 V supply. The TOPL
switch has no PMOS that could conduct from there toward VCM, so with fast transistors at
125 C the code widths of trialdnl at 1.08 V lie within 0.014 LSB of those at 1.32 V, and the
boundary DNL at ff_hot_1v08 is 0.028 LSB.

A first run of the block testbenches, before the bpswitch and topswitch changes of the first
release (commit 154bec9 with the sampling testbench of commit d422b0b), gave 1032 nA of
power-down current at ff_hot_wcs and 938 nA at ff_hot_1v08. The power-down current was mended
in the bpswitch pull-ups, as the design notes describe, and it meets the stretch limit at every
fast corner.
