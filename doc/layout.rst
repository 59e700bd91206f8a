Layout of the core
==================

ocarail_core is drawn by one Magic script, layout/ocarail_core.tcl, which places the kit's device generators (nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 and res_high_po_1p41) and paints every wire itself. `make layout` runs it in batch and writes build/layout/ocarail_core.gds, with a .mag file for every cell beside it. Each block is a cell of its own and is placed once in ocarail_core, so a block can be matched alone against its own circuit file. The trim DAC is not part of the core and is not drawn.

Construction
------------

Every block but the output stage is built the same way. Devices stand in rows with their fingers vertical, PMOS above an m2 routing channel and NMOS below it, and the summing stage has three rows with a channel between each pair. Inside a device every diffusion stripe of one net is strapped on m2, and the gate contacts are strapped on m2 along the edge that faces the channel. Each net of a block has one horizontal m2 track in the channel, and each strap reaches its track through a vertical m3 riser with via stacks at both ends. A riser crosses other tracks without contact, so the channel needs no other layer.

In the script, a block is a table of its devices, one row a device with its sizes and nets, and a table of its risers, one line a device. The same few procedures read both, place the devices along their rows and compute every riser's position from the device sizes. A row can also be continued to the left of its first device, which leaves the devices already placed where they are.

Every device keeps the generator's guard ring, which is its body tie. An NMOS ring is a p-tap to the substrate and is wired to avss, which is the only net that taps the substrate. A PMOS ring is an n-tap in the device's own n-well and is wired to the body net of the schematic. This gives xmpab its well on gp, xmpf_l on fa, xmpsab on sp and the PMOS input pair on tailp. The rings of the nulling resistors are p-taps on avss, which is also the resistors' third terminal.

Finger widths are the schematic's total width over its finger count (a netlist device w=80 nf=8 is drawn as 8 fingers of 10 um).

Output stage
------------

The output stage is stacked from the core's bottom edge up: an m3 avss track, xmno, a channel that holds the m3 out bus, xmpo and an m3 avdd track. Each output device has four m2 straps across its stripes, alternately of its source and its drain and spread evenly along the stripes. Every stripe has an m3 riser of its own through both straps of its net, which goes down to the avss track or up to the avdd track from a source stripe, and into the out bus from a drain stripe. A supply riser also joins the guard ring that it crosses. The gate straps face the channel, and the gp and gn lines drop onto them.

The nulling resistors stand beside xmpo, one at each side, and the Miller capacitors outside them.

Power-down holds
----------------

Each hold is drawn in the cell of its own block, beside the net that it holds, and its ring is wired to its source rail. The gate nets of the holds have tracks of their own outside the supply tracks, the NMOS holds' below avss and the PMOS holds' above avdd. The bias block is placed at y 67.2 and the class-AB control at y 66.2, which puts the avss track of each at y 68.7, level with the limiter's, and the other tracks that the class-AB control shares with the limiter level with the limiter's as well.

In the bias block, the holds continue both rows to the left of the first device: xmhnc, xmhvs and xmhnb below the channel, and xmhpc and xmhpb above it, with xmhnc and xmhpc next to the diodes of ncasc and pcasc. The tracks of the held nets and of the supplies are stretched to them.

In the class-AB control, xmhn and xmhvn continue the NMOS row at its right end, where the row had room. xmhn is drawn with gn on its right stripe, which keeps its riser clear of the drop of the vabn line. The PMOS row is full, so xmhp and xmhvp stand over two of its devices, one row gap above their rings. xmhp stands over xmpab with its left drain stripe over xmpab's gp stripe, so that its gp riser continues xmpab's down to the gp track. xmhvp stands over xmpspo with its source stripe over xmpspo's avdd stripe.

In the output stage, xmhcp stands above xrzp and right of xccp's top edge, over the left end of the avdd track, and xmhcn stands beside xmno, over the right end of the avss track. Each has its drain stripe at the x of its nulling resistor, under the m4 that joins the resistor to the capacitor's top plate, and that m4 is extended to the hold's drain strap, up to xmhcp and down to xmhcn. The source riser of xmhcp crosses the avdd track on its way down to the ring, and that of xmhcn ends on the avss track. Their gate straps are the output stage's tracks of en and enb.

Floorplan
---------

Coordinates are in um, in the core's frame, with avss at the bottom edge.

===============  ================  ===============  ======================================================================
Cell             Lower left        Size             Contents
===============  ================  ===============  ======================================================================
ocarail_output   11.8, 0.0         124.4 x 53.7     output devices, out bus, supply tracks, nulling resistors, Miller caps, holds of ccp and ccn
ocarail_bias     3.8, 54.4         52.3 x 50.8      reference, cascode and switch bias branches, their holds
ocarail_classab  61.5, 48.4        37.6 x 59.8      floating pair, both diode stacks, holds of the stack lines and of gp and gn
ocarail_limit    100.8, 55.4       37.6 x 49.8      replicas, thresholds and mirrors of both current limits
ocarail_summing  -0.5, 108.2       148.2 x 72.8     bottom mirror and cascodes, PMOS cascodes, top sources
ocarail_input    -0.8, 185.0       146.1 x 49.8     NMOS pair, tail, switch and sinks, PMOS pair and switch mirror
ocarail_core     -0.8, 0.0         148.5 x 234.8    area 34,861 um2
===============  ================  ===============  ======================================================================

The blocks are stacked in the order of the signal path folded back on itself: the input pairs at the top, the summing stage below them with its top sources facing the input block, the bias block, the class-AB control and the current limiter side by side, and the output stage at the bottom. The summing stage's lower channel, which holds gp, gn, vabp and vabn, faces the class-AB block, and the class-AB block sits over the middle of the output stage. The bias block's holds take the free space at its left. xmhp rises to y 108.2, under the summing stage's bottom mirror, and xmhcp raises the output stage's outline to y 53.7 between x 42.5 and 46.4, under the bias block.

Nets between blocks run on vertical m4 lines. A line drops through a via stack onto the track of its net in each block that it serves, and the track is stretched along its channel to meet the line. Lines never bend, so they never cross, and each line has an x of its own. A drop onto an m2 track is placed only where no riser of another net crosses that track, and the script stops with an error when a drop meets one. Where one line cannot reach every block, the net has two lines joined by a track of a block that both reach (pbias joins its bias and class-AB lines on the summing stage's pbias track, and nbias joins its two lines on the input block's nbias track). The current limiter has no line of its own. Its tracks lie at the heights of the class-AB control's, and the six nets that both carry (avss, nbias, gn, gp, pbias and avdd) are joined on m2 straight across the gap between the two cells.

The control lines of the holds come from outside the core. en_out and enb_out each have one line from the hold's gate strap in the output stage up to the class-AB control's track (x 59.0 and 96.4), and the en_out line passes between the bias block and the class-AB control. en and enb, which serve only the bias block, and en_ab and enb_ab, which serve only the class-AB control, have instead a stub of m4 that reaches 0.4 um above the drop and carries the port label.

Short nets
----------

gp and gn carry the loop. Each is one m4 line (x 76.43 and 78.8) from the summing stage's lower channel through the class-AB channel to the gate strap of its output device, 105 um and 110 um long, with the drains of xmpc_r and xmnc_r and the floating pair on the two tracks that it drops onto before the gate strap. The limiter's xmpc and xmnc reach the class-AB control's gp and gn tracks through the joins between the two cells. Their holds add no line and no track length. xmhp's riser continues xmpab's gp riser 14.2 um upwards, and xmhn's riser meets the gn track where it already runs on to the limiter. The output stage is placed at x 74.06 so that each line lies over a source stripe of its device, midway between two drain risers, where it drops onto the gate strap. out is the output stage's m3 bus, which every drain riser of both devices joins, and it reaches the bottom plates of the two Miller capacitors through m2 branches.

The Miller loops are mirrored about the output pair. The gate strap of xmpo runs out on m2 to xrzp at the left, and the resistor's other end climbs on m4 and crosses over the top of xccp onto its top plate. gn does the same on the right, from the gate strap of xmno through xrzn to xccn. The bottom plates face the output pair and are reached at the via3 strip along their inner edge. No m3 other than the plates themselves runs under the capacitors, and no top-level line passes over them. The holds of ccp and ccn sit on the m4 between each resistor and its capacitor, outside the capacitors (see Power-down holds).

The folding nodes top_l and top_r are the drains of the NMOS pair and of the sinks, which meet the top sources and the PMOS cascodes on the summing stage's upper channel. bot_l and bot_r are the drains of the PMOS pair, which meet the bottom mirror and the NMOS cascodes on the summing stage's lower channel. Each of the four has one m4 line at the left edge of the core (x 5.5, 9.7, 11.9 and 15.0). fa and fb stay inside the summing stage, on the tracks of its lower channel.

Supplies and current ratings
----------------------------

avdd and avss enter the core at its bottom edge. Each has a line of the output stage's own (m4, 3.2 um wide, at x 56.06 and 74.06), which is joined to the stage's m3 supply track by 7 by 7 via3 cuts. The avss line is only as long as its track is wide. Both supply tracks are 3.2 um wide and the out bus 3.0 um.

In the output devices, every diffusion stripe meets each strap of its net through a column of via1 cuts (5 in xmno, 3 in xmpo), and its riser meets each strap through a column of via2 cuts (3 and 2). No strap gathers current from more than one stripe, because every stripe has its own riser. The generator covers each stripe with mcon (27 cuts in xmno, 41 in xmpo) but draws its m1 only 0.23 um wide. The straps are spread along the stripes for that reason, and the longest stretch of m1 between a strap and the end of its stripe serves 0.292 of the stripe's length in xmno and 0.341 in xmpo.

The other five blocks are fed from the output stage's supply tracks by four m4 lines, 1 um wide:

====  ======  ================================
Net   Line x  Drops onto
====  ======  ================================
avdd  48.6    output, bias, summing, input
avdd  63.73   output, class-AB, summing, input
avss  89.5    output, class-AB, summing, input
avss  43.0    bias, summing, input
====  ======  ================================

A line drops through 2 by 2 via3 cuts onto a supply track of the output stage and through 2 by 2 via2 and via3 cuts onto the 0.4 um m2 track of any other block. The current limiter has no drop of its own and draws its supply through the class-AB control's drops and the m2 joins between the two cells. In a block, avdd is the track nearest the PMOS row and avss the track nearest the NMOS row, apart from the holds' gate tracks outside them in the bias block and the class-AB control, and the source straps and guard rings reach them through risers with one cut a level.

Ratings
~~~~~~~

The kit's technology LEF (sky130_fd_sc_hd, nom) gives the DC current ratings at a junction temperature of 90 C, and `make em` reads them from it when it runs. The LEF gives no rating for licon and li1.

==========  ======================
LEF layer   DC rating at 90 C
==========  ======================
mcon        0.36 mA a cut
via (via1)  0.29 mA a cut
via2, via3  0.48 mA a cut
met1, met2  2.8 mA per um of width
met3, met4  6.8 mA per um of width
==========  ======================

Worst currents
~~~~~~~~~~~~~~

The output path and the output devices' source paths carry the short-circuit current. Their metal is sized for 20 mA, the limit of the short_circuit row, and the table holds the highest current that the short bench measured, 15.582 mA at slow_cold with out shorted to avss. The figures below are the bench's current_ma from the short bench in `signoff run signoff/ocarail.toml` at each corner on the extracted core, with the limiter of commit f8db258.

=========  ================  ================
Corner     out to avss (mA)  out to avdd (mA)
=========  ================  ================
tt         14.870            12.455
slow_cold  15.582            13.638
slow_hot   15.189            13.087
fast_cold  14.370            11.910
fast_hot   14.133            11.347
=========  ================  ================

The other currents of the table follow from it and from the blocks' own currents by one rule. A path carries the sum of the worst currents of everything that it feeds, and no credit is taken for parallel paths:

* A stripe of an output device carries two fingers' share of the short-circuit current (2/30 in xmno, 2/60 in xmpo). One interior stripe of each net is checked against that share through a single strap crossing, and its longest stretch of m1 against the part of the share that the stretch serves. Every stripe of the net is also checked together against the whole short-circuit current, and so is the out bus on either side of the port.
* The output stage's supply tracks, its own lines and their via3 carry the short-circuit current and the other five blocks' currents, which reach the ports only through them.
* The four lines, their drops, and the summing and input tracks that join two lines form a mesh on each supply, so each of them carries the sum over the five blocks (0.930 mA on avdd, 0.904 mA on avss, with the limiter's current in a short).
* The bias block's tracks and drops carry the bias block's current. The class-AB control's carry the class-AB control's and the limiter's together, and the limiter's tracks and its joins to the class-AB control carry the limiter's.
* The limiter's current is the one that it draws while it limits a short, which is larger than any in normal operation (below).

Because both avdd lines drop onto the output stage's avdd track, the mesh also lies in parallel with that track between x 48.6 and 63.73 and takes a small share of the output current, which is not counted.

The block currents come from `make supply-currents` (ocarail/supply.py), which runs the schematic with a zero-volt source in each block's avdd and avss, in unity gain with the bench load and trim code 32, while inp ramps from 0 V to VDD in 60 us. Each figure is the highest over the ramp and over the five corners, rounded up to 1 uA. The run was made on the circuits of commit f8db258. It holds no short, so the limiter's current while it acts is not in its figures, and the table does not use its limiter row. The output stage's own figures lie below the short-circuit current and are not used.

The limiter's current in a short comes from the short_limiter bench, which shorts out to each rail as the short bench does and reads the limiter's own supply currents from a copy of the limiter on the real limiter's lines, supplied apart, over the last microsecond of each short (limit_avdd_ma and limit_avss_ma). Its highest figures over the five corners, in runs of `signoff sim signoff/ocarail.toml short_limiter --corner CORNER` on the extracted core of the drawn power-down holds, are 0.234 mA from avdd and 0.222 mA into avss, both at fast_cold, rounded up to 0.235 mA and 0.223 mA in the table. The supply run's limiter figures, 0.085 mA and 0.070 mA, are from normal operation.

===============  =========  =========  =======  =========  =========  =======
Block            avdd (mA)  Corner     inp (V)  avss (mA)  Corner     inp (V)
===============  =========  =========  =======  =========  =========  =======
ocarail_bias     0.044      fast_cold  3.57     0.055      fast_cold  3.57
ocarail_classab  0.033      fast_cold  3.57     0.033      fast_cold  3.57
ocarail_limit    0.085      fast_cold  3.60     0.070      fast_hot   0.00
ocarail_summing  0.342      fast_cold  3.57     0.315      fast_cold  0.03
ocarail_input    0.276      fast_hot   0.00     0.278      fast_hot   0.00
ocarail_output   1.207      fast_hot   3.39     1.031      fast_hot   0.41
===============  =========  =========  =======  =========  =========  =======

The m2 straps along the output devices, which spread the current between their risers, the supply risers inside the other blocks, and the contacts of the kit's generated devices other than the output stripes' mcon are not in the table. A supply riser of another block has one via2 cut, rated 0.48 mA, which is more than the whole current of any of those blocks in the supply run.

The check
~~~~~~~~~

`make em` (ocarail/em.py, after `make layout`) reads the table below, measures every path on the flattened core in build/layout/ocarail_core.gds and prints one line a path with the measured figure, the rating, the worst current and the verdict. It fails on a path whose rating is below its worst current, on a row whose drawn figure or rating differs from the measured one (a stale table), and on a window that holds no shape of its layer. A missing GDS or LEF, a garbled row and a path asked for by name that the table does not hold stop it with an error. When the metal is redrawn, the rows are edited here and nothing in the check changes.

A path lies in one or more windows, each given in the core's um as x1 y1 x2 y2 and separated by semicolons. On a via layer, the cuts whose centre lies in a window are counted, and a cut drawn twice at one place counts once. On a metal layer, a window is laid across the path with its long side across the current, and the narrowest total width of metal along that side is taken, so a window over several parallel risers adds their widths. The figures of a row's windows are added. The rating is the drawn figure times the layer's rating.

The layout with the power-down holds leaves every window and drawn figure of the table as it was. With the limiter's current in a short included, all 85 paths pass on it. The 0.4 um m2 tracks of the summing stage and the input block, which join the supply mesh, come closest to their rating, at 83 % (0.930 mA against 1.12 mA), followed by the out bus and the output stage's supply tracks and own lines at 76 %.

.. csv-table:: Current ratings
   :header: Path, Layer, Window (um), Drawn, Current (mA), Source, Rating (mA)

   xmno_drain_stripe_mcon, mcon, 63.59 5.2 63.99 15.15, 27 cuts, 1.039, "short slow_cold, a stripe", 9.72
   xmno_drain_stripe_m1, met1, 63.39 7.9 64.19 7.95, 0.23 um, 0.304, "short slow_cold, m1 stretch", 0.64
   xmno_drain_stripe_via1, via, 63.49 8 64.09 9.9, 5 cuts, 1.039, "short slow_cold, a stripe", 1.45
   xmno_drain_stripe_via2, via2, 63.49 8 64.09 9.9, 3 cuts, 1.039, "short slow_cold, a stripe", 1.44
   xmno_drain_stripe_riser, met3, 63.39 17.5 64.19 17.55, 0.40 um, 1.039, "short slow_cold, a stripe", 2.72
   xmno_drain_via1, via, 61.9 8 86.2 9.9, 80 cuts, 15.582, short slow_cold, 23.20
   xmno_drain_via2, via2, 61.9 8 86.2 9.9, 48 cuts, 15.582, short slow_cold, 23.04
   xmno_drain_risers, met3, 61.9 17.5 86.3 17.55, 6.40 um, 15.582, short slow_cold, 43.52
   xmpo_drain_stripe_mcon, mcon, 51.74 26.2 52.14 41.15, 41 cuts, 0.519, "short slow_cold, a stripe", 14.76
   xmpo_drain_stripe_m1, met1, 51.54 36.3 52.34 36.35, 0.23 um, 0.178, "short slow_cold, m1 stretch", 0.64
   xmpo_drain_stripe_via1, via, 51.64 35 52.24 36.1, 3 cuts, 0.519, "short slow_cold, a stripe", 0.87
   xmpo_drain_stripe_via2, via2, 51.64 35 52.24 36.1, 2 cuts, 0.519, "short slow_cold, a stripe", 0.96
   xmpo_drain_stripe_riser, met3, 51.54 23.5 52.34 23.55, 0.40 um, 0.519, "short slow_cold, a stripe", 2.72
   xmpo_drain_via1, via, 50 35 98.1 36.1, 93 cuts, 15.582, short slow_cold, 26.97
   xmpo_drain_via2, via2, 50 35 98.1 36.1, 62 cuts, 15.582, short slow_cold, 29.76
   xmpo_drain_risers, met3, 50 23.5 98.1 23.55, 12.40 um, 15.582, short slow_cold, 84.32
   out_bus_left, met3, 73.6 18.515 73.65 22.815, 3.00 um, 15.582, short slow_cold, 20.40
   out_bus_right, met3, 74.4 18.515 74.45 22.815, 3.00 um, 15.582, short slow_cold, 20.40
   xmno_source_stripe_mcon, mcon, 62.8 5.2 63.2 15.15, 27 cuts, 1.039, "short slow_cold, a stripe", 9.72
   xmno_source_stripe_m1, met1, 62.6 12.4 63.4 12.45, 0.23 um, 0.304, "short slow_cold, m1 stretch", 0.64
   xmno_source_stripe_via1, via, 62.7 10.3 63.3 12.5, 5 cuts, 1.039, "short slow_cold, a stripe", 1.45
   xmno_source_stripe_via2, via2, 62.7 10.3 63.3 12.5, 3 cuts, 1.039, "short slow_cold, a stripe", 1.44
   xmno_source_stripe_riser, met3, 62.6 3.6 63.4 3.65, 0.40 um, 1.039, "short slow_cold, a stripe", 2.72
   xmno_source_via1, via, 62.6 10.3 85.5 12.5, 75 cuts, 15.582, short slow_cold, 21.75
   xmno_source_via2, via2, 62.6 10.3 85.5 12.5, 45 cuts, 15.582, short slow_cold, 21.60
   xmno_source_risers, met3, 62.6 3.6 85.5 3.65, 6.00 um, 15.582, short slow_cold, 40.80
   xmpo_source_stripe_mcon, mcon, 50.95 26.2 51.35 41.15, 41 cuts, 0.519, "short slow_cold, a stripe", 14.76
   xmpo_source_stripe_m1, met1, 50.75 31 51.55 31.05, 0.23 um, 0.178, "short slow_cold, m1 stretch", 0.64
   xmpo_source_stripe_via1, via, 50.85 31.2 51.45 32.4, 3 cuts, 0.519, "short slow_cold, a stripe", 0.87
   xmpo_source_stripe_via2, via2, 50.85 31.2 51.45 32.4, 2 cuts, 0.519, "short slow_cold, a stripe", 0.96
   xmpo_source_stripe_riser, met3, 50.75 42.6 51.55 42.65, 0.40 um, 0.519, "short slow_cold, a stripe", 2.72
   xmpo_source_via1, via, 50.8 31.2 97.4 32.4, 90 cuts, 15.582, short slow_cold, 26.10
   xmpo_source_via2, via2, 50.8 31.2 97.4 32.4, 60 cuts, 15.582, short slow_cold, 28.80
   xmpo_source_risers, met3, 50.8 42.6 97.4 42.65, 12.00 um, 15.582, short slow_cold, 81.60
   output_avss_track_left, met3, 71.7 -0.5 71.75 3.7, 3.20 um, 16.486, "short slow_cold, supply run and limiter in a short", 21.76
   output_avss_track_right, met3, 76.3 -0.5 76.35 3.7, 3.20 um, 16.486, "short slow_cold, supply run and limiter in a short", 21.76
   output_avss_drop, via3, 72.31 0 75.81 3.3, 49 cuts, 16.486, "short slow_cold, supply run and limiter in a short", 23.52
   output_avss_line, met4, 71.91 0.3 76.21 0.35, 3.20 um, 16.486, "short slow_cold, supply run and limiter in a short", 21.76
   output_avdd_track_left, met3, 53.45 42.685 53.5 46.885, 3.20 um, 16.512, "short slow_cold, supply run and limiter in a short", 21.76
   output_avdd_track_right, met3, 58.1 42.685 58.15 46.885, 3.20 um, 16.512, "short slow_cold, supply run and limiter in a short", 21.76
   output_avdd_drop, via3, 54.31 43.085 57.81 46.485, 49 cuts, 16.512, "short slow_cold, supply run and limiter in a short", 23.52
   output_avdd_line, met4, 53.91 20 58.21 20.05, 3.20 um, 16.512, "short slow_cold, supply run and limiter in a short", 21.76
   avdd_line_48.6, met4, 47.5 60 49.7 60.05, 1.00 um, 0.930, "supply run, four blocks, and limiter in a short", 6.80
   avdd_line_63.73, met4, 62.63 60 64.83 60.05, 1.00 um, 0.930, "supply run, four blocks, and limiter in a short", 6.80
   avss_line_89.5, met4, 88.4 50 90.6 50.05, 1.00 um, 0.904, "supply run, four blocks, and limiter in a short", 6.80
   avss_line_43.0, met4, 41.9 160 44.1 160.05, 1.00 um, 0.904, "supply run, four blocks, and limiter in a short", 6.80
   output_avdd_drop_48.6_via3, via3, 48 44.185 49.2 45.385, 4 cuts, 0.930, "supply run, four blocks, and limiter in a short", 1.92
   bias_avdd_drop_48.6_via2, via2, 48 76.1 49.2 77.3, 4 cuts, 0.044, "supply run, bias", 1.92
   bias_avdd_drop_48.6_via3, via3, 48 76.1 49.2 77.3, 4 cuts, 0.044, "supply run, bias", 1.92
   summing_avdd_drop_48.6_via2, via2, 48 152.92 49.2 154.12, 4 cuts, 0.930, "supply run, four blocks, and limiter in a short", 1.92
   summing_avdd_drop_48.6_via3, via3, 48 152.92 49.2 154.12, 4 cuts, 0.930, "supply run, four blocks, and limiter in a short", 1.92
   input_avdd_drop_48.6_via2, via2, 48 210.7 49.2 211.9, 4 cuts, 0.930, "supply run, four blocks, and limiter in a short", 1.92
   input_avdd_drop_48.6_via3, via3, 48 210.7 49.2 211.9, 4 cuts, 0.930, "supply run, four blocks, and limiter in a short", 1.92
   output_avdd_drop_63.73_via3, via3, 63.13 44.185 64.33 45.385, 4 cuts, 0.930, "supply run, four blocks, and limiter in a short", 1.92
   classab_avdd_drop_63.73_via2, via2, 63.13 77.1 64.33 78.3, 4 cuts, 0.268, "supply run, class-AB, and limiter in a short", 1.92
   classab_avdd_drop_63.73_via3, via3, 63.13 77.1 64.33 78.3, 4 cuts, 0.268, "supply run, class-AB, and limiter in a short", 1.92
   summing_avdd_drop_63.73_via2, via2, 63.13 152.92 64.33 154.12, 4 cuts, 0.930, "supply run, four blocks, and limiter in a short", 1.92
   summing_avdd_drop_63.73_via3, via3, 63.13 152.92 64.33 154.12, 4 cuts, 0.930, "supply run, four blocks, and limiter in a short", 1.92
   input_avdd_drop_63.73_via2, via2, 63.13 210.7 64.33 211.9, 4 cuts, 0.930, "supply run, four blocks, and limiter in a short", 1.92
   input_avdd_drop_63.73_via3, via3, 63.13 210.7 64.33 211.9, 4 cuts, 0.930, "supply run, four blocks, and limiter in a short", 1.92
   output_avss_drop_89.5_via3, via3, 88.9 1 90.1 2.2, 4 cuts, 0.904, "supply run, four blocks, and limiter in a short", 1.92
   classab_avss_drop_89.5_via2, via2, 88.9 68.1 90.1 69.3, 4 cuts, 0.256, "supply run, class-AB, and limiter in a short", 1.92
   classab_avss_drop_89.5_via3, via3, 88.9 68.1 90.1 69.3, 4 cuts, 0.256, "supply run, class-AB, and limiter in a short", 1.92
   summing_avss_drop_89.5_via2, via2, 88.9 120.9 90.1 122.1, 4 cuts, 0.904, "supply run, four blocks, and limiter in a short", 1.92
   summing_avss_drop_89.5_via3, via3, 88.9 120.9 90.1 122.1, 4 cuts, 0.904, "supply run, four blocks, and limiter in a short", 1.92
   input_avss_drop_89.5_via2, via2, 88.9 197.7 90.1 198.9, 4 cuts, 0.904, "supply run, four blocks, and limiter in a short", 1.92
   input_avss_drop_89.5_via3, via3, 88.9 197.7 90.1 198.9, 4 cuts, 0.904, "supply run, four blocks, and limiter in a short", 1.92
   bias_avss_drop_43.0_via2, via2, 42.4 68.1 43.6 69.3, 4 cuts, 0.055, "supply run, bias", 1.92
   bias_avss_drop_43.0_via3, via3, 42.4 68.1 43.6 69.3, 4 cuts, 0.055, "supply run, bias", 1.92
   summing_avss_drop_43.0_via2, via2, 42.4 120.9 43.6 122.1, 4 cuts, 0.904, "supply run, four blocks, and limiter in a short", 1.92
   summing_avss_drop_43.0_via3, via3, 42.4 120.9 43.6 122.1, 4 cuts, 0.904, "supply run, four blocks, and limiter in a short", 1.92
   input_avss_drop_43.0_via2, via2, 42.4 197.7 43.6 198.9, 4 cuts, 0.904, "supply run, four blocks, and limiter in a short", 1.92
   input_avss_drop_43.0_via3, via3, 42.4 197.7 43.6 198.9, 4 cuts, 0.904, "supply run, four blocks, and limiter in a short", 1.92
   bias_avdd_track, met2, 47.2 76 47.25 77.4, 0.40 um, 0.044, "supply run, bias", 1.12
   bias_avss_track, met2, 42.3 68 42.35 69.4, 0.40 um, 0.055, "supply run, bias", 1.12
   classab_avdd_track, met2, 65 77 65.05 78.4, 0.40 um, 0.268, "supply run, class-AB, and limiter in a short", 1.12
   classab_avss_track, met2, 86 68 86.05 69.4, 0.40 um, 0.256, "supply run, class-AB, and limiter in a short", 1.12
   limit_avdd_join, met2, 99 77 99.05 78.4, 0.40 um, 0.235, "limiter in a short, fast_cold", 1.12
   limit_avss_join, met2, 100 68 100.05 69.4, 0.40 um, 0.223, "limiter in a short, fast_cold", 1.12
   limit_avdd_track, met2, 105.5 77 105.55 78.4, 0.40 um, 0.235, "limiter in a short, fast_cold", 1.12
   limit_avss_track, met2, 106.5 68 106.55 69.4, 0.40 um, 0.223, "limiter in a short, fast_cold", 1.12
   summing_avdd_track, met2, 56 152.82 56.05 154.22, 0.40 um, 0.930, "supply run, four blocks, and limiter in a short", 1.12
   summing_avss_track, met2, 65 120.8 65.05 122.2, 0.40 um, 0.904, "supply run, four blocks, and limiter in a short", 1.12
   input_avdd_track, met2, 56 210.6 56.05 212, 0.40 um, 0.930, "supply run, four blocks, and limiter in a short", 1.12
   input_avss_track, met2, 66 197.6 66.05 199, 0.40 um, 0.904, "supply run, four blocks, and limiter in a short", 1.12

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

=========  =====  ================================================================
Port       Layer  Place
=========  =====  ================================================================
avdd       m4     bottom end of its own line at x 56.06
avss       m4     bottom end of its own line at x 74.06
inp, inn   m2     left end of the input block's tracks
out        m3     middle of the out bus, x 74.06
ibias      m4     top of the nbias line at x 29.0
trim_up    m4     top of the top_r line
trim_dn    m4     top of the top_l line
ncasc      m4     top of the ncasc line at x 33.9, y 122.5
en         m4     top of its stub in the bias block, x 9.14, y 78.1
enb        m4     top of its stub in the bias block, x 4.01, y 68.1
en_ab      m4     top of its stub in the class-AB control, x 98.94, y 79.1
enb_ab     m4     top of its stub in the class-AB control, x 91.0, y 67.1
en_out     m4     top of its line at x 59.0, y 79.7
enb_out    m4     top of its line at x 96.4, y 67.7
=========  =====  ================================================================

Checks
------

signoff/ocarail_core.toml runs the kit's KLayout DRC deck, Magic's full DRC rules and LVS on the core. `make em` holds the supply and output metal to the current ratings above. While a block is drawn, it is checked alone in a configuration of its own under build/scratch/ (not committed), against a copy of its circuit file without the estimated wire loads.
