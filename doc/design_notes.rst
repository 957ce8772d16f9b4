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

Noise estimate at the balanced latch point
   Taken with CLKC high and balanced inputs, the latch input pair sits in deep triode and the
   estimate read about 1 mV. The testbench now holds the pair drains near the supply through
   noiseless resistors in a copy of the comparator, as at the start of a decision.
