Design review
=============

The plan was reviewed before any design work by reading and hand calculation. Each finding below is listed with the case that fails, its severity, the fix as built, and the run that covers it. The first cut was reviewed again from its netlists and waveforms, with short simulations at the worst corners (R3). The repair of R3-6 and R3-7 was then reviewed afresh from the specification and the changed circuits alone, with simulations of its own at the corners and crossings (R4). The drawn core was reviewed from its extraction and its built GDS (R5), and the sign-off time from the logs of a CI run (ST1). The plan of the power-down mode was reviewed with short runs on the schematic before it was built (P), and the current limiter and the output metal from their extraction and a copy of the built GDS (R6). Runs named as `signoff sim signoff/ocarail.toml BENCH --corner CORNER` can be repeated from the project root.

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
     - The current switch hands the tail from one pair to the other, so the total tail current is constant. The output quiescent current is about 820 uA at tt, and both nulling resistors (about 620 Ohm) place their zero above p2 (R3-1). On the schematic the highest bandwidth is 62.9 MHz (fast_cold) and the lowest phase margin 62.3 degrees (fast_hot).
     - loop bench at fast_cold and fast_hot over the whole common-mode grid (pm row). `make size CORNER=tt` computes p2 with C1 counted (227 MHz) and gives 75.6 degrees at mid-supply against the loop bench's 74.1 degrees on the schematic.
   * - DR3
     - At slow_hot with the common mode at a rail and cap high, 0.3 mS into 2.5 pF gives 18 to 21 MHz.
     - serious
     - The pairs run at l=1, with 3.2 pF of Miller capacitance in total, which gives at least 25.6 MHz on the schematic at every corner and crossing. A first cut with 3.6 pF missed (doc/failures/core_ugb_slow_hot.rst).
     - loop bench at slow_hot and slow_cold (ugb row).
   * - DR4
     - The reach is the DAC current over the pairs' gm, and gm/ID rises about 20 % in the cold, so a reach of 18 mV at typical falls to 14 to 15 mV at -40 C.
     - serious
     - The DAC current is 1/6 of the tail current (19.7 uA at tt), which gives about 22 mV each way at tt and 18 mV at slow_cold. At 1/8 of the tail the reach fell to 13.5 mV in the cold once the pairs were shortened (failure note: Trim reach short after the pairs were shortened).
     - trim_range bench at every corner (trim_range row).
   * - DR5
     - Keeping a bit while the offset stays below zero can end one code short, with a residual of a whole LSB, and 0.8 LSB of DNL at the MSB carry makes a pass bound of one nominal LSB reject good parts.
     - serious
     - The search reads the code above its result and keeps the smaller magnitude, and judges pass against the measured local step. DAC units are 12 um2 each.
     - tests/test_trim.py (nearer code on either side, 0.9 LSB of DNL, flipped polarity, missing and garbled readings), and the trim bench on 40 samples (offset rows).
   * - DR6
     - With 5 kOhm to mid-supply and the input at 0.15 V or 3.15 V, the gain at each end falls near 60 dB, and the follower error sums to about 3 mV against the 2 mV limit.
     - serious
     - The output devices are wide (w=900 and w=300 at l=0.5), and the folding cascodes keep their headroom at the hot corners (R3-6). The gain is at least 74.8 dB over the whole range at every corner and crossing on the schematic, and the offset change over the range is below 0.07 mV there.
     - loop bench prints gain_cm_db at every common mode, offset_cm bench at every corner (offset_cm row).
   * - DR7
     - On the falling edge of the settle step one pair takes its whole tail from a top node while the other pushes its tail into the opposite bottom node, so a bottom cascode would need a negative current.
     - serious
     - Each top source carries 167 uA, more than the tail (120 uA) and the DAC (19.7 uA) together. Both edges are simulated.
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
     - The bottom mirror devices were 160 um2 each (w=80 l=2) in the first cut, with the mirror pole near 146 MHz at tt. They are now w=40 l=1, which lifts the pole for the gain margin (R3-1) and raises the untrimmed offset to at most 4.9 mV on 40 samples at tt, well inside the trim reach.
     - loop bench at every corner (pm row), trim bench (offset_untrimmed row).
   * - R3-1
     - ss at -40 C and 3.0 V with res and cap low: the first cut kept only 59.5 deg of phase margin on the schematic, before the layout's capacitance on gp, gn and the folding nodes. Once the folding stage was mended, the gain margin at the handover was 4.7 dB to 8.5 dB.
     - serious
     - Nulling resistors of about 620 Ohm put their zero above p2, pairs at l=1 flatten the gm sum over the handover, the output runs at about 820 uA, the bottom mirror is w=40 l=1 and the Miller capacitors are 1.6 pF each (failure note: Gain margin short at the handover). On the schematic the lowest figures over the five corners and eleven crossings are 65.8 deg and 10.2 dB. On the extracted core the lowest figures are 68.4 deg (fast_cold) over the five corners and 65.2 deg over the crossings and 10.8 dB (fast_cold) and 10.2 dB.
     - loop bench at the corners (pm row in both configurations) and at the crossings (`make crossings`, Crossings document).
   * - R3-2
     - fast_hot at the handover (1.22 V): the loop phase crossed -180 deg at 126 MHz with 9.3 dB of gain margin, and the bench did not print it.
     - serious
     - The loop bench prints gm_db and phase_cross_mhz at every common mode. At fast_hot the lowest gain margin is 12.2 dB on the extracted core.
     - loop bench at every corner (a reported figure).
   * - R3-3
     - slow_hot settle step: the falling edge slews about 3.5 times slower than the rising one, with a pause near 1.05 V while the tail hands over.
     - minor
     - The settle bench prints slew_rise_vus and slew_fall_vus (20 % to 80 % of each edge). With the larger Miller capacitors they are 40.9 V/us and 20.3 V/us at tt, and settling is at most 132.4 ns (slow_hot, extracted core).
     - settle bench at every corner (settle row). The model bench carries the slewing current and capacitance of each edge, with the handover's pause, and its settling is compared with the transistors' at every corner (model_settle row).
   * - R3-4
     - Only the level shifter's crossing had a recorded run.
     - serious
     - Each block's shortest bench (loop, settle, offset_cm, trim_range, buffer, iq) runs at eleven crossings with `make crossings`, and the Crossings document records the figures. Every row was met there, on the schematic before drawing and on the extracted core after.
     - `make crossings`, outside CI.
   * - R3-5
     - The nulling resistors were res_high_po at w=2, which the kit's generator cannot draw, so LVS would have compared different devices.
     - serious
     - Both are res_high_po_1p41 l=1.5, drawn by the kit's generator and named as Magic extracts them (failure note: Nulling resistor that the kit cannot draw).
     - LVS of the drawn core (signoff/ocarail_core.toml), loop bench (pm row).
   * - R3-6
     - fast_hot, PMOS pair serving: the folding cascodes sat in triode, and the open-loop gain fell to 62.4 dB at 0.15 V (59.5 dB at fs, 85 C, 3.6 V).
     - serious
     - Top sources w=384 l=4 at 0.31 V of Vdsat with the pbias reference family at l=4, cascodes w=240 l=1, and a wider pcasc diode (failure note: Folding cascodes in triode at the hot corners). The headroom table covers slow_cold, slow_hot and fast_hot with the summing stack. The project's own row gain_span (at least 72 dB from 0.3 V to VDD - 0.3 V) holds at every corner.
     - loop bench (gain and gain_span rows), headroom table from `make luts`.
   * - R3-7
     - tt, common mode 0.3 V: the output's quiescent current fell from 703 uA to about 200 uA, because nothing replaced the NMOS pair's draw on the top nodes when the PMOS pair served.
     - serious
     - Sinks on top_l and top_r carry half of the switched tail each (failure note: Output quiescent current lost below the handover). The loop bench prints the output currents at every common mode, and the smaller one is at least 443 uA (slow_cold, extracted core). The iq bench prints the supply current over the whole common mode with the load resistor lifted, iq_cm_max_ma, beside the iq row: 1.488 mA at tt.
     - loop and iq benches.
   * - R3-8
     - ss at 85 C and 3.0 V: the PMOS pair held 19 % of the gm at mid-supply, and on one of 40 samples the trimmed offset moved 0.524 mV from 3.3 V to 3.0 V, over the project's own 0.5 mV row.
     - minor
     - The handover moved down to about 1.22 V at tt (vswitch diode w=2.4), so the PMOS pair holds 3 % of the tail at mid-supply at ss, 85 C, 3.0 V. On the schematic at 473990c, the trim bench on 40 samples gave a supply shift of at most 0.067 mV with the ss models, 0.036 mV with ff and 0.041 mV with tt (`signoff sim signoff/ocarail.toml trim --corner slow_hot`, and fast_hot, tt).
     - trim bench (trim_supply_shift row at tt in CI), recorded runs at ss and ff.
   * - R3-9
     - The 0.1 V common-mode grid stepped over the handover's phase-margin minimum.
     - minor
     - The loop bench reads vswitch from an operating point and steps by 0.02 V or less over vswitch - 0.3 V to vswitch + 0.3 V.
     - loop bench.
   * - R4-1
     - tt, 3.3 V, no load resistor, DC sweep of the common mode: after the R3-6 and R3-7 repairs the supply current peaked at 1.613 mA near 0.9 V, over the 1.6 mA of the iq row, which is taken at mid-supply only.
     - serious
     - The output replicas went from 1/54 to 1/48 of the output devices, which brings the output to about 820 uA at tt. The unloaded peak over the common mode is then 1.488 mA at tt, and 1.27 mA at mid-supply (extracted core). The row is set at tt only. At the fast hot crossing (ff, 85 C, 3.6 V) the unloaded peak reaches 1.63 mA (Crossings document).
     - iq bench (iq row and iq_cm_max_ma).
   * - R4-2
     - sf at -40 C and 3.0 V, common mode 0.15 V: the NMOS tail keeps only 32 mV above its Vdsat while the PMOS pair serves, and its current falls by 10 %, since the lower vswitch lowers tailn.
     - minor
     - None. The tail stays saturated at every corner and crossing, and the ugb row at the low end of the range is met with room (at least 25.6 MHz). Raising vswitch again would undo R3-8.
     - loop bench at the corners and crossings (ugb row).
   * - R4-3
     - tt, mid-supply, .noise at 1 MHz: 17.0 nV/rtHz against the stretch row's 15 nV/rtHz (15.65 nV/rtHz in the first cut). The shortened bottom mirror is the largest contributor, then the input pair.
     - minor
     - None. The noise row is a stretch row, and a longer mirror costs the gain margin of R3-1.
     - noise bench at every corner (noise row, printed).
   * - R5-1
     - Unity gain, out forced to a rail through 1 Ohm with the feedback from the pin: 140 mA into avss and 99 mA from avdd at tt, up to 196 mA at fast_cold, about 0.7 W in the output devices.
     - serious
     - A current limiter, ocarail_limit, beside the class-AB control. A replica of each output device at 1/300 sits on its gate, and the replica's current above a threshold (30 uA for the PMOS, 20 uA for the NMOS, reference copies) is mirrored with a gain of eight onto a clamp that lifts gp or pulls gn. The thresholds are twice the replica's current with out 0.15 V from a rail, where the output device runs in triode (failure notes: Current limiter acting on the bottom mirror's gate rang after a short, and Current limiter acting in normal operation near the rails). On the extracted core the short draws 11.3 mA to 15.6 mA (slow_cold, out to avss) and out recovers within 0.142 us (fast_cold). The limiter carries at most 1.7 nA at mid-supply.
     - short bench at every corner (short_circuit and short_recovery rows), which also prints the current's ripple; loop bench prints limit_ua at mid-supply; planted fault limit_replica_on_senn (short_circuit row); `make crossings`.
   * - R5-2
     - The output block's avss drop and both avdd drops were single via2 and via3 cuts rated 0.48 mA at 90 C, while the output NMOS carries 0.82 mA to 1.03 mA with out at 0.15 V, and the 0.4 um m2 avss track 1.03 mA against 1.12 mA. The capacitance-only extraction cannot show it.
     - serious
     - The output stage is redrawn with m3 supply tracks 3.2 um wide, a 3.0 um m3 out bus, a riser for every stripe of both output devices, and its own m4 supply lines (3.2 um) to the ports, joined to the tracks by 49 via3 cuts. Every other supply drop is a 2 by 2 via array. The metal is sized for 20 mA, the short_circuit row's limit. `make em` holds 85 supply and output paths of the built GDS to the table in the layout document, each with its worst current and the run that gives it. The out bus comes closest, at 76 % of its rating with the short's 15.6 mA.
     - `make em` in CI, after `make layout`; its tests (a path one cut short, a narrow track, a missing GDS, an unknown path and a garbled row fail).
   * - R5-3
     - tt, 10 mismatch samples: the offset change over the common mode is 0.45 mV to 5.25 mV (mean 2.44 mV), because the trim at mid-supply corrects the NMOS pair and the PMOS pair's own offset appears below the handover. THD on transistors with mismatch falls to -56 dBc to -75 dBc.
     - serious
     - Next issue: the contributors to the step are to be found and cut at their cause.
     - offset_cm bench on 40 samples (offset_cm_spread row, one sigma 1.11 mV at tt on the extracted core).
   * - ST1
     - The models configuration took 25 of the 32 minutes of CI on 8 cores. Under the kit's hsa mode ngspice 45 starts every point of a dc sweep from the junction guess, and this circuit converges from it only by gmin stepping, so offset_cm and its 40 samples paid it at every point.
     - serious
     - offset_cm and the model bench ramp their input (and the model bench's slewing decks their output) at 1 V/s instead of sweeping it. On offset_cm at tt on the extracted core the bench took 13 s instead of 159 s, and change_mv moved by at most 0.007 uV at the five corners and on two mismatch samples (failure note: DC sweeps that paid gmin stepping at every point). `.option noopiter` is set in the noise bench and the trim tester's deck, where it changed no printed figure. In a fresh clone of 14f6783, .ci/run took 14 min 19 s on 8 cores, 7 min 22 s of it in the spec check of the models configuration.
     - CI time, given in the README.
   * - P1
     - slow_cold, code 32, out at 0.3 V, enable falls: with vabp and vabn left at their running values, the floating pair conducts between the held gp and gn and pulls gp down, out swings to the rail, and the supply current stays near 0.5 mA for microseconds and several microamperes at DC.
     - serious
     - vabn and vabp are held at avss and avdd in power-down. Their holds are long devices whose gates ramp over about 50 ns on entry, so the output devices' quiescent current falls while the loop still holds out, and the bias holds and the holds of gp, gn and the Miller nodes follow about 100 ns later (failure note: Output pulled past its span on entry into power-down). In the CI run of commit 2b32c4c (extracted core) the entry moves out by at most 2.72 mV beyond its span (fast_cold), both output devices carry at most 10.7 nA 200 ns after the edge, and the supply current in power-down is at most 9.5 nA (fast_hot).
     - entry bench at every corner from out at 0.3 V and VDD - 0.3 V (pd_entry and pd_entry_devices rows); power_down bench (pd_current row); planted fault enable_rest_reversed (pd_current row).
   * - P2
     - dvdd at 0 V, enable at 0 V, avdd ramped: the trim code's level shifter rests with its output at avdd and its other output partly up, so a shared cell would leave the buffer partly biased with dvdd absent.
     - serious
     - The enable shifter has no latch. Its input stage is an NMOS on enable against a pull-up to avdd, which draws about 3 uA only while enable is high, so x rests at avdd, and the buffer is powered down, whenever enable is low or dvdd is absent, in either supply order. In the CI run of commit 2b32c4c (extracted core) the supply current with dvdd absent is at most 42.9 nA (fast_hot) from either forced state of the enable stage and the code latches. `make trim-shifter` checks the rest state at sf with avdd at 3.6 V and dvdd at 1.62 V in both supply orders (trim DAC document).
     - power_down bench at every corner, with dvdd and enable at 0 V and every state node forced both ways for the first 20 ns (pd_dvdd_absent row).
   * - P3
     - Power-down, another source drives out from 0 V to avdd with 1 ns edges: the Miller capacitors couple most of the step into gp and gn, and the output devices conduct 15 mA to 20 mA for a few nanoseconds.
     - medium
     - The Miller capacitors' inner nodes ccp and ccn are held through switches of about 200 Ohm, beside holds of gp and gn of the same size. In the CI run of commit 2b32c4c (extracted core) the peak current through either output device is 2.36 uA at fast_hot and 0.031 uA at tt, with 1 ns edges.
     - pin bench at tt and fast_hot (pd_pin_driven row).
   * - R6-1
     - slow_cold, out shorted to avss through 1 Ohm: the limiter's PMOS devices draw 0.23 mA from avdd, while the current-rating table gave the limiter's avdd join and track and the class-AB avdd track the block supply run's figures, which hold no short.
     - minor
     - The short_limiter bench shorts out to each rail as the short bench does and reads the limiter's own supply currents from a copy of the limiter on its lines (limit_avdd_ma and limit_avss_ma). On the extracted core they reach 0.234 mA from avdd and 0.222 mA into avss (fast_cold). The current-rating table takes them, with that bench named as the source, for the limiter's joins and tracks, the class-AB control's tracks and drops, the supply mesh and the output stage's supply tracks. All 85 paths stay within their ratings, and the mesh's 0.4 um m2 tracks now come closest, at 83 %.
     - `make em` in CI, with the short_limiter bench's figures in the layout document's table; short_limiter bench at every corner.
   * - P4
     - avdd switched on quickly with enable high: the output stage is released before the bias lines are up, so a shorted output's current is not limited until then.
     - minor
     - Stated in the README and the datasheet.
     - No bench.
