Design review
=============

The plan was reviewed before any design work by reading and hand calculation. Each finding below is listed with the case that fails, its severity, the fix as built, and the run that covers it. Runs named as `signoff sim signoff/ocarail.toml BENCH --corner CORNER` can be repeated from the project root.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - DR1
     - A bench that feeds ibias from avdd through 10 MOhm parallel with 1 pF delivers about 0.23 uA instead of 10 uA, so every mirror runs far low and the quiescent current passes for the wrong reason.
     - blocking
     - benches/fixture.spice holds one reference for every bench: a 10 uA DC source from avdd into ibias, with 10 MOhm parallel with 1 pF across it.
     - iq bench at tt prints iref_ua (10.23 uA with the fixture's 10 MOhm).
   * - DR2
     - At fast_cold with both pairs on, the unity-gain bandwidth reaches 65 to 82 MHz while p2, with the output gates' capacitance counted, is 80 to 94 MHz, so the margin falls to about 50 degrees.
     - blocking
     - The current switch hands the tail from one pair to the other, so the total tail current is constant. The output quiescent current is about 700 uA at tt, and both nulling resistors (about 1.5 kOhm) place their zero near p2. On the schematic the highest bandwidth is 62.9 MHz (fast_cold) and the lowest phase margin 62.3 degrees (fast_hot).
     - loop bench at fast_cold and fast_hot over the whole common-mode grid (pm row). The `make size` pre-screen is not built yet.
   * - DR3
     - At slow_hot with the common mode at a rail and cap high, 0.3 mS into 2.5 pF gives 18 to 21 MHz.
     - serious
     - The pairs run at about 0.55 mS each at slow_hot, with 2.5 pF of Miller capacitance in total, which gives at least 24.5 MHz on the schematic. A first cut with 3.6 pF missed (doc/failures/core_ugb_slow_hot.rst).
     - loop bench at slow_hot and slow_cold (ugb row).
   * - DR4
     - The reach is the DAC current over the pairs' gm, and gm/ID rises about 20 % in the cold, so a reach of 18 mV at typical falls to 14 to 15 mV at -40 C.
     - serious
     - The DAC current is 1/8 of the tail current (15 uA at tt), which gives about 24 mV each way at tt and 19 mV at slow_cold.
     - trim_range bench at every corner (trim_range row).
   * - DR5
     - Keeping a bit while the offset stays below zero can end one code short, with a residual of a whole LSB, and 0.8 LSB of DNL at the MSB carry makes a pass bound of one nominal LSB reject good parts.
     - serious
     - The search reads the code above its result and keeps the smaller magnitude, and judges pass against the measured local step. DAC units are 12 um2 each.
     - tests/test_trim.py (nearer code on either side, 0.9 LSB of DNL, flipped polarity, missing and garbled readings), and the trim bench on 40 samples (offset rows).
   * - DR6
     - With 5 kOhm to mid-supply and the input at 0.15 V or 3.15 V, the gain at each end falls near 60 dB, and the follower error sums to about 3 mV against the 2 mV limit.
     - serious
     - The output devices are wide (w=900 and w=300 at l=0.5). The gain at the ends of the range is at least 71 dB at four corners but 62.4 dB at fast_hot, below the plan's 66 dB, and the offset change over the range is still at most 0.61 mV (fast_hot) against the 2 mV limit.
     - loop bench prints gain_cm_db at every common mode, offset_cm bench at every corner (offset_cm row).
   * - DR7
     - On the falling edge of the settle step one pair takes its whole tail from a top node while the other pushes its tail into the opposite bottom node, so a bottom cascode would need a negative current.
     - serious
     - Each top source carries 160 uA, more than the tail (120 uA) and the DAC (15 uA) together. Both edges are simulated.
     - settle bench prints both edges at every corner (settle row).
   * - DR8
     - At slow_cold a floating PMOS with its well at avdd gains about 0.3 V of threshold, and the PMOS class-AB stack needs about 3.06 V.
     - serious
     - Every floating PMOS, in the stack and between gp and gn, has its own well tied to its source. So does the PMOS input pair.
     - Headroom table at slow_cold from `make luts` (doc/headroom.rst), iq and buffer benches at slow_cold.
   * - DR9
     - With dvdd at 1.62 V against avdd at 3.6 V at sf, or with avdd up first, the level shifter's pull-down must beat a PMOS with 3.6 V of drive, and a stuck bit moves the offset by several millivolts.
     - serious
     - Pull-downs of w=2 l=0.5 against latch pull-ups of w=0.42 l=4.
     - `make trim-shifter` (sf, -40 C and 85 C, both supply orders), recorded in doc/trim_dac.rst. It is outside CI.
   * - R2-1
     - The part is trimmed once but runs from 3.0 V to 3.6 V. With the handover near avdd - 1.3 V, mid-supply sits only 0.2 V below it at 3.0 V, so the other pair carries part of the gm there and the trimmed offset moves with the supply.
     - serious
     - The handover is now referred to avss (vswitch about 1.3 V at tt, tracking the NMOS threshold), so the NMOS pair alone serves mid-supply at tt. At 3.0 V the PMOS pair still holds 2 % to 12 % of the gm at mid-supply from -40 C to 85 C. The trim runs at 3.3 V, and the reported trimmed offset is the worst of 3.0 V, 3.3 V and 3.6 V. The move from 3.3 V is kept as the project's own row trim_supply_shift (at most 0.5 mV, the supply share of the offset budget), and is at most 0.36 mV on 40 samples.
     - trim bench on 40 samples at -40 C, 25 C and 85 C (offset_trimmed and trim_supply_shift rows).
   * - R2-2
     - With 1100 um2 per summing-mirror device for its share of the offset budget, the mirror pole falls near 48 MHz and costs 16 to 19 degrees.
     - serious
     - The bottom mirror devices are 160 um2 each (w=80 l=2), and the pair's gm of 0.66 mS at tt keeps their share of the untrimmed offset near 1 mV. The mirror pole is about 146 MHz at tt (0.78 mS into about 0.85 pF), and the untrimmed offset is at most 3.6 mV on 40 samples.
     - loop bench at every corner (pm row), trim bench (offset_untrimmed row).
