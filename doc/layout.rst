Layout of the core
==================

ocarail_core is drawn by one Magic script, layout/ocarail_core.tcl, which places the kit's device generators (nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 and res_high_po_1p41) and paints every wire itself. `make layout` runs it in batch and writes build/layout/ocarail_core.gds, with a .mag file for every cell beside it. Each block is a cell of its own and is placed once in ocarail_core, so a block can be matched alone against its own circuit file. The trim DAC is not part of the core and is not drawn.

Construction
------------

Every block is built the same way. Devices stand in rows with their fingers vertical, PMOS above an m2 routing channel and NMOS below it, and the summing stage has three rows with a channel between each pair. Inside a device every diffusion stripe of one net is strapped on m2, and the gate contacts are strapped on m2 along the edge that faces the channel. Each net of a block has one horizontal m2 track in the channel, and each strap reaches its track through a vertical m3 riser with via stacks at both ends. A riser crosses other tracks without contact, so the channel needs no other layer. Device sizes are Tcl values at the top of each block's procedure, and the positions of devices and risers are computed from them.

Every device keeps the generator's guard ring, which is its body tie. An NMOS ring is a p-tap to the substrate and is wired to avss, which is the only net that taps the substrate. A PMOS ring is an n-tap in the device's own n-well and is wired to the body net of the schematic. This gives xmpab its well on gp, xmpf_l on fa, xmpsab on sp and the PMOS input pair on tailp. The rings of the nulling resistors are p-taps on avss, which is also the resistors' third terminal.

Finger widths are the schematic's total width over its finger count (a netlist device w=80 nf=8 is drawn as 8 fingers of 10 um).

Floorplan
---------

Coordinates are in um, in the core's frame, with avss at the bottom edge.

===============  ================  ===============  ==========================================================
Cell             Lower left        Size             Contents
===============  ================  ===============  ==========================================================
ocarail_output   11.8, 0.0         124.4 x 36.3     NMOS and PMOS output devices, nulling resistors, Miller caps
ocarail_bias     19.2, 45.3        36.9 x 48.8      reference, cascode and switch bias branches
ocarail_classab  61.5, 40.3        36.6 x 48.8      floating pair and both diode stacks
ocarail_summing  -0.5, 98.1        148.2 x 72.8     bottom mirror and cascodes, PMOS cascodes, top sources
ocarail_input    -0.8, 174.9       146.1 x 49.8     NMOS pair, tail, switch and sinks, PMOS pair and switch mirror
ocarail_core     -0.8, 0.0         148.5 x 224.7    area 33,360 um2
===============  ================  ===============  ==========================================================

The blocks are stacked in the order of the signal path folded back on itself: the input pairs at the top, the summing stage below them with its top sources facing the input block, the bias and class-AB blocks side by side, and the output stage at the bottom. The summing stage's lower channel, which holds gp, gn, vabp and vabn, faces the class-AB block, and the class-AB block sits over the middle of the output stage.

Nets between blocks run on vertical m4 lines. A line drops through a via stack onto the m2 track of its net in each block that it serves, and the track is stretched along its channel to meet the line. Lines never bend, so they never cross, and each line has an x of its own. A drop is placed only where no riser of another net crosses that track, and the script stops with an error when a drop meets one. Where one line cannot reach every block, the net has two lines joined by a track of a block that both reach (pbias joins its bias and class-AB lines on the summing stage's pbias track, and nbias joins its two lines on the input block's nbias track).

Short nets
----------

gp and gn carry the loop. Each is one m4 line (x 77.0 and 78.8) from the summing stage's lower channel through the class-AB channel to the output channel, about 104 um long, with the drains of xmpc_r and xmnc_r, the floating pair and the output gates on the three tracks that it drops onto. out is the drains' track of the output stage, joined to both drain straps at several points along the devices, and it ends on the bottom plates of the two Miller capacitors.

The Miller loops are mirrored about the output pair. gp runs along the output channel to xrzp at the left edge of the PMOS output device, and the resistor's other end climbs on m4 and crosses over the top of xccp onto its top plate. gn does the same on the right through xrzn to xccn. The bottom plates face the output pair and are reached from the out track at the via3 strip along their inner edge. No m3 other than the plates themselves runs under the capacitors, and no top-level line passes over them.

The folding nodes top_l and top_r are the drains of the NMOS pair and of the sinks, which meet the top sources and the PMOS cascodes on the summing stage's upper channel. bot_l and bot_r are the drains of the PMOS pair, which meet the bottom mirror and the NMOS cascodes on the summing stage's lower channel. Each of the four has one m4 line at the left edge of the core (x 5.5, 9.7, 11.9 and 15.0). fa and fb stay inside the summing stage, on the tracks of its lower channel.

Supplies
--------

avdd and avss are m4 lines 1 um wide that run from the output stage to the input block and drop onto every avdd and avss track on their way. avdd has two lines (x 48.6 and 63.7) and avss two (x 43.0 and 89.5), so that every block is reached by at least one of each. In a block, avdd is the track nearest the PMOS row and avss the track nearest the NMOS row, and the source straps and guard rings reach them through their own risers. A riser from a source strap on the supply also contacts the guard ring where it crosses it.

Matching
--------

Matched devices share one diffusion in a single generated device. Two fingers around one drain stripe form a unit, the units follow the pattern below, and one dummy finger at each end has its gate, drain and source on the shared source net, so LVS drops it as a shorted device. Straps and risers of the two halves are placed symmetrically about the centre of the array.

==================================  ===========  ======================================  ============
Devices                             Cell         Units, left to right                    Fingers
==================================  ===========  ======================================  ============
xmn1 (A), xmn2 (B)                  input        ABBA ABBA                               16 + 2 dummies
xmp1 (A), xmp2 (B)                  input        ABBA ABBA ABBA                          24 + 2 dummies
xmpsd (A), xmpst (B), xmpsk (C)     input        ABBA ABBA CC ABBA ABBA                  36 + 2 dummies
xmnk_l (A), xmnk_r (B)              input        ABBAAB                                  12 + 2 dummies
xmpt_l (A), xmpt_r (B)              summing      ABBA ABBA ABBA ABBA                     32 + 2 dummies
xmnb_l (A), xmnb_r (B)              summing      ABBA ABBA                               16 + 2 dummies
==================================  ===========  ======================================  ============

The sinks have three units each, so their pattern is interdigitated but cannot share a centroid. The cascodes xmpc_l and xmpc_r, and xmnc_l and xmnc_r, are separate devices placed symmetrically about the bottom mirror. The bias mirrors of one gate line stand side by side in one row.

Ports
-----

The core's ports are labelled once each in the top cell. Block cells label their own ports as well, and those labels are not seen when the core is flattened.

=========  =====  ==============================================
Port       Layer  Place
=========  =====  ==============================================
avdd       m4     top of the avdd line at x 63.7
avss       m4     top of the avss line at x 43.0
inp, inn   m2     left end of the input block's tracks
out        m2     middle of the output stage's out track
ibias      m4     top of the nbias line at x 29.0
trim_up    m4     top of the top_r line
trim_dn    m4     top of the top_l line
=========  =====  ==============================================

Current ratings
---------------

The supply drops, tracks and lines of every block, the output path and the output devices' source paths are listed in the table below with their drawn cuts or width, worst current and rating. A rating is the drawn figure times the kit's DC rating at a junction temperature of 90 C, which the check reads from the kit's technology LEF (sky130_fd_sc_hd, nom) when it runs.

=====  =====================
Layer  DC rating at 90 C
=====  =====================
via    0.29 mA a cut
via2   0.48 mA a cut
via3   0.48 mA a cut
met2   2.8 mA per um of width
met3   6.8 mA per um of width
met4   6.8 mA per um of width
=====  =====================

A path lies in one or more windows, each given in the core's um as x1 y1 x2 y2 and separated by semicolons. On a via layer, the cuts whose centre lies in a window are counted, and a cut drawn twice at one place counts once. On a metal layer, a window is laid across the path with its long side across the current, and the narrowest total width of metal along that side is taken, so a window over several parallel risers adds their widths. The figures of a row's windows are added.

`make em` (ocarail/em.py, after `make layout`) reads this table, measures every path on the flattened core in build/layout/ocarail_core.gds and prints one line a path with the measured figure, the rating, the worst current and the verdict. It fails on a path whose rating is below its worst current, on a row whose drawn figure or rating differs from the measured one (a stale table), and on a window that holds no shape of its layer. A missing GDS or LEF, a garbled row and a path asked for by name that the table does not hold stop it with an error. When the metal is redrawn, the rows are edited here and nothing in the check changes.

The worst currents are of three kinds:

* The output path (drain straps, risers and the out track on both sides of the port) and the output devices' own source paths carry 20 mA, the limit of the planned short-circuit row (ocarail architecture, section Output protection and supply metal), until that row's measured figure replaces it. The output stage's avss track and drop belong here too, because only the output stage reaches the avss line at x 89.5 through them.
* The avdd and avss lines, and the tracks that join two lines with their drops (the output stage's avdd track, and the summing stage's and input block's avdd and avss tracks), form a mesh. No credit is taken for parallel paths, so each of them carries the whole net, which is the short-circuit limit plus the worst currents of the other four blocks (20.694 mA on avdd and 20.699 mA on avss).
* A track and its drop that serve one block alone (the bias and class-AB blocks) carry that block's worst current.

The block currents come from `make supply-currents` (ocarail/supply.py), which runs the schematic with a zero-volt source in each block's avdd and avss, in unity gain with the bench load and trim code 32, while inp ramps from 0 V to VDD in 60 us. Each figure is the highest over the ramp and over the five corners, rounded up to 1 uA. The run was made on the circuits of commit 9b62c93.

===============  =========  =========  ==========  =========  =========  ==========
Block            avdd (mA)  Corner     inp (V)     avss (mA)  Corner     inp (V)
===============  =========  =========  ==========  =========  =========  ==========
ocarail_bias     0.044      fast_cold  0.01        0.054      fast_cold  1.27
ocarail_classab  0.033      fast_cold  0.02        0.033      fast_cold  0.01
ocarail_summing  0.342      fast_cold  0.01        0.335      fast_cold  0.02
ocarail_input    0.276      fast_hot   0.01        0.278      fast_hot   0.01
ocarail_output   1.207      fast_hot   3.39        1.031      fast_hot   0.41
===============  =========  =========  ==========  =========  =========  ==========

The output stage's own figures are replaced by the short-circuit limit in the table. Even in normal operation, the 1.031 mA that it returns to avss passes a single via2 and via3 cut rated 0.48 mA.

The check fails on the layout as it stands, for the reason given in finding R5-2 of the design review. Every supply drop is a single via2 and via3 cut, the supply tracks are 0.4 um wide and the lines 1 um wide. On the layout of commit 9b62c93, 50 of the 62 paths fail and only the bias and class-AB blocks' tracks and drops pass. This is the expected result until the supply and output metal are redrawn, and no row is waived or eased for it.

The m2 straps along the output devices, which spread the current between their risers, the risers and contacts of the other blocks, and the contacts inside the kit's generated devices are not in the table.

.. csv-table:: Current ratings
   :header: Path, Layer, Window (um), Drawn, Current (mA), Source, Rating (mA)

   xmpo_drain_strap, via, 50.0 20.06 98.0 20.26, 31 cuts, 20.000, short_circuit limit, 8.99
   xmpo_drain_riser_bottom, via2, 52.6 20.06 95.4 20.26, 5 cuts, 20.000, short_circuit limit, 2.40
   xmpo_drain_riser, met3, 52.6 15.6 95.4 16.0, 2.00 um, 20.000, short_circuit limit, 13.60
   xmpo_drain_riser_top, via2, 57.9 15.2 66.4 15.4; 73.8 15.2 74.2 15.4; 81.6 15.2 90.1 15.4, 5 cuts, 20.000, short_circuit limit, 2.40
   xmno_drain_strap, via, 61.9 10.85 86.1 11.05, 16 cuts, 20.000, short_circuit limit, 4.64
   xmno_drain_riser_bottom, via2, 62.8 10.85 85.2 11.05, 4 cuts, 20.000, short_circuit limit, 1.92
   xmno_drain_riser, met3, 62.8 14.55 85.2 14.85, 1.60 um, 20.000, short_circuit limit, 10.88
   xmno_drain_riser_top, via2, 66.5 15.2 71.9 15.4; 76.1 15.2 81.5 15.4, 4 cuts, 20.000, short_circuit limit, 1.92
   out_track_left, met2, 72.6 14.8 73.0 15.8, 0.40 um, 20.000, short_circuit limit, 1.12
   out_track_right, met2, 74.8 14.8 75.2 15.8, 0.40 um, 20.000, short_circuit limit, 1.12
   xmpo_source_strap, via, 50.0 20.86 98.0 21.06, 30 cuts, 20.000, short_circuit limit, 8.70
   xmpo_source_riser_top, via2, 52.6 20.86 95.4 21.06, 6 cuts, 20.000, short_circuit limit, 2.88
   xmpo_source_riser, met3, 52.6 20.45 95.4 20.75, 2.40 um, 20.000, short_circuit limit, 16.32
   xmpo_source_riser_bottom, via2, 52.6 17.2 95.4 17.4, 6 cuts, 20.000, short_circuit limit, 2.88
   xmno_source_strap, via, 61.9 10.05 86.1 10.25, 15 cuts, 20.000, short_circuit limit, 4.35
   xmno_source_riser_bottom, via2, 62.8 10.05 85.2 10.25, 4 cuts, 20.000, short_circuit limit, 1.92
   xmno_source_riser, met3, 62.8 10.35 85.2 10.6, 1.60 um, 20.000, short_circuit limit, 10.88
   xmno_source_riser_top, via2, 62.8 13.2 85.2 13.4, 4 cuts, 20.000, short_circuit limit, 1.92
   output_avss_track, met2, 84.8 12.8 85.2 13.8, 0.40 um, 20.000, short_circuit limit, 1.12
   output_avdd_track, met2, 52.8 16.8 53.2 17.8, 0.40 um, 20.694, short_circuit limit and supply run, 1.12
   avdd_line_48.6, met4, 47.8 35.0 49.4 35.4, 1.00 um, 20.694, short_circuit limit and supply run, 6.80
   avdd_line_63.73, met4, 62.93 35.0 64.53 35.4, 1.00 um, 20.694, short_circuit limit and supply run, 6.80
   avss_line_89.5, met4, 88.7 35.0 90.3 35.4, 1.00 um, 20.699, short_circuit limit and supply run, 6.80
   avss_line_43.0, met4, 42.2 150.0 43.8 150.4, 1.00 um, 20.699, short_circuit limit and supply run, 6.80
   output_avdd_drop_48.6_via2, via2, 48.40 17.15 48.80 17.45, 1 cut, 20.694, short_circuit limit and supply run, 0.48
   output_avdd_drop_48.6_via3, via3, 48.40 17.15 48.80 17.45, 1 cut, 20.694, short_circuit limit and supply run, 0.48
   output_avdd_drop_63.73_via2, via2, 63.53 17.15 63.93 17.45, 1 cut, 20.694, short_circuit limit and supply run, 0.48
   output_avdd_drop_63.73_via3, via3, 63.53 17.15 63.93 17.45, 1 cut, 20.694, short_circuit limit and supply run, 0.48
   output_avss_drop_89.5_via2, via2, 89.30 13.15 89.70 13.45, 1 cut, 20.000, short_circuit limit, 0.48
   output_avss_drop_89.5_via3, via3, 89.30 13.15 89.70 13.45, 1 cut, 20.000, short_circuit limit, 0.48
   bias_avdd_track, met2, 47.0 66.1 47.4 67.1, 0.40 um, 0.044, "supply run, fast_cold", 1.12
   bias_avdd_drop_48.6_via2, via2, 48.40 66.45 48.80 66.75, 1 cut, 0.044, "supply run, fast_cold", 0.48
   bias_avdd_drop_48.6_via3, via3, 48.40 66.45 48.80 66.75, 1 cut, 0.044, "supply run, fast_cold", 0.48
   bias_avss_track, met2, 42.2 58.1 42.6 59.1, 0.40 um, 0.054, "supply run, fast_cold", 1.12
   bias_avss_drop_43.0_via2, via2, 42.80 58.45 43.20 58.75, 1 cut, 0.054, "supply run, fast_cold", 0.48
   bias_avss_drop_43.0_via3, via3, 42.80 58.45 43.20 58.75, 1 cut, 0.054, "supply run, fast_cold", 0.48
   classab_avdd_track, met2, 64.8 67.1 65.2 68.1, 0.40 um, 0.033, "supply run, fast_cold", 1.12
   classab_avdd_drop_63.73_via2, via2, 63.53 67.45 63.93 67.75, 1 cut, 0.033, "supply run, fast_cold", 0.48
   classab_avdd_drop_63.73_via3, via3, 63.53 67.45 63.93 67.75, 1 cut, 0.033, "supply run, fast_cold", 0.48
   classab_avss_track, met2, 85.8 58.1 86.2 59.1, 0.40 um, 0.033, "supply run, fast_cold", 1.12
   classab_avss_drop_89.5_via2, via2, 89.30 58.45 89.70 58.75, 1 cut, 0.033, "supply run, fast_cold", 0.48
   classab_avss_drop_89.5_via3, via3, 89.30 58.45 89.70 58.75, 1 cut, 0.033, "supply run, fast_cold", 0.48
   summing_avdd_track, met2, 55.8 142.92 56.2 143.92, 0.40 um, 20.694, short_circuit limit and supply run, 1.12
   summing_avdd_drop_48.6_via2, via2, 48.40 143.27 48.80 143.57, 1 cut, 20.694, short_circuit limit and supply run, 0.48
   summing_avdd_drop_48.6_via3, via3, 48.40 143.27 48.80 143.57, 1 cut, 20.694, short_circuit limit and supply run, 0.48
   summing_avdd_drop_63.73_via2, via2, 63.53 143.27 63.93 143.57, 1 cut, 20.694, short_circuit limit and supply run, 0.48
   summing_avdd_drop_63.73_via3, via3, 63.53 143.27 63.93 143.57, 1 cut, 20.694, short_circuit limit and supply run, 0.48
   summing_avss_track, met2, 63.8 110.9 64.2 111.9, 0.40 um, 20.699, short_circuit limit and supply run, 1.12
   summing_avss_drop_89.5_via2, via2, 89.30 111.25 89.70 111.55, 1 cut, 20.699, short_circuit limit and supply run, 0.48
   summing_avss_drop_89.5_via3, via3, 89.30 111.25 89.70 111.55, 1 cut, 20.699, short_circuit limit and supply run, 0.48
   summing_avss_drop_43.0_via2, via2, 42.80 111.25 43.20 111.55, 1 cut, 20.699, short_circuit limit and supply run, 0.48
   summing_avss_drop_43.0_via3, via3, 42.80 111.25 43.20 111.55, 1 cut, 20.699, short_circuit limit and supply run, 0.48
   input_avdd_track, met2, 55.8 200.7 56.2 201.7, 0.40 um, 20.694, short_circuit limit and supply run, 1.12
   input_avdd_drop_48.6_via2, via2, 48.40 201.05 48.80 201.35, 1 cut, 20.694, short_circuit limit and supply run, 0.48
   input_avdd_drop_48.6_via3, via3, 48.40 201.05 48.80 201.35, 1 cut, 20.694, short_circuit limit and supply run, 0.48
   input_avdd_drop_63.73_via2, via2, 63.53 201.05 63.93 201.35, 1 cut, 20.694, short_circuit limit and supply run, 0.48
   input_avdd_drop_63.73_via3, via3, 63.53 201.05 63.93 201.35, 1 cut, 20.694, short_circuit limit and supply run, 0.48
   input_avss_track, met2, 69.8 187.7 70.2 188.7, 0.40 um, 20.699, short_circuit limit and supply run, 1.12
   input_avss_drop_89.5_via2, via2, 89.30 188.05 89.70 188.35, 1 cut, 20.699, short_circuit limit and supply run, 0.48
   input_avss_drop_89.5_via3, via3, 89.30 188.05 89.70 188.35, 1 cut, 20.699, short_circuit limit and supply run, 0.48
   input_avss_drop_43.0_via2, via2, 42.80 188.05 43.20 188.35, 1 cut, 20.699, short_circuit limit and supply run, 0.48
   input_avss_drop_43.0_via3, via3, 42.80 188.05 43.20 188.35, 1 cut, 20.699, short_circuit limit and supply run, 0.48

Checks
------

signoff/ocarail_core.toml runs the kit's KLayout DRC deck, Magic's full DRC rules and LVS on the core. `make em` holds the supply and output metal to the current ratings above. While a block is drawn, it is checked alone in a configuration of its own under build/scratch/ (not committed), against a copy of its circuit file without the estimated wire loads.
