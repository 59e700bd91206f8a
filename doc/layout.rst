Layout of the core
==================

ocarail_core is drawn by one Magic script, layout/ocarail_core.tcl, which places the kit's device generators (nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 and res_high_po_1p41) and paints every wire itself. `make layout` runs it in batch and writes build/layout/ocarail_core.gds, with a .mag file for every cell beside it. Each block is a cell of its own and is placed once in ocarail_core, so a block can be matched alone against its own circuit file. The trim DAC is not part of the core and is not drawn.

Construction
------------

Every block but the output stage is built the same way. Devices stand in rows with their fingers vertical, PMOS above an m2 routing channel and NMOS below it, and the summing stage has three rows with a channel between each pair. Inside a device every diffusion stripe of one net is strapped on m2, and the gate contacts are strapped on m2 along the edge that faces the channel. Each net of a block has one horizontal m2 track in the channel, and each strap reaches its track through a vertical m3 riser with via stacks at both ends. A riser crosses other tracks without contact, so the channel needs no other layer.

In the script, a block is a table of its devices, one row a device with its sizes and nets, and a table of its risers, one line a device. The same few procedures read both, place the devices along their rows and compute every riser's position from the device sizes.

Every device keeps the generator's guard ring, which is its body tie. An NMOS ring is a p-tap to the substrate and is wired to avss, which is the only net that taps the substrate. A PMOS ring is an n-tap in the device's own n-well and is wired to the body net of the schematic. This gives xmpab its well on gp, xmpf_l on fa, xmpsab on sp and the PMOS input pair on tailp. The rings of the nulling resistors are p-taps on avss, which is also the resistors' third terminal.

Finger widths are the schematic's total width over its finger count (a netlist device w=80 nf=8 is drawn as 8 fingers of 10 um).

Output stage
------------

The output stage is stacked from the core's bottom edge up: an m3 avss track, xmno, a channel that holds the m3 out bus, xmpo and an m3 avdd track. Each output device has four m2 straps across its stripes, alternately of its source and its drain and spread evenly along the stripes. Every stripe has an m3 riser of its own through both straps of its net, which goes down to the avss track or up to the avdd track from a source stripe, and into the out bus from a drain stripe. A supply riser also joins the guard ring that it crosses. The gate straps face the channel, and the gp and gn lines drop onto them.

The nulling resistors stand beside xmpo, one at each side, and the Miller capacitors outside them. About 10 um of the PMOS row between xmpo and each resistor, and about 24 um of the NMOS row at each side of xmno, are left free for the current limiter's two replicas and six mirror devices, which are not drawn yet. The channel has room for four m2 tracks, two on each side of the out bus.

Floorplan
---------

Coordinates are in um, in the core's frame, with avss at the bottom edge.

===============  ================  ===============  ======================================================================
Cell             Lower left        Size             Contents
===============  ================  ===============  ======================================================================
ocarail_output   3.8, 0.0          140.4 x 46.4     output devices, out bus, supply tracks, nulling resistors, Miller caps
ocarail_bias     19.2, 55.4        36.9 x 48.8      reference, cascode and switch bias branches
ocarail_classab  61.5, 50.4        36.6 x 48.8      floating pair and both diode stacks
ocarail_summing  -0.5, 108.2       148.2 x 72.8     bottom mirror and cascodes, PMOS cascodes, top sources
ocarail_input    -0.8, 185.0       146.1 x 49.8     NMOS pair, tail, switch and sinks, PMOS pair and switch mirror
ocarail_core     -0.8, 0.0         148.5 x 234.8    area 34,861 um2
===============  ================  ===============  ======================================================================

The blocks are stacked in the order of the signal path folded back on itself: the input pairs at the top, the summing stage below them with its top sources facing the input block, the bias and class-AB blocks side by side, and the output stage at the bottom. The summing stage's lower channel, which holds gp, gn, vabp and vabn, faces the class-AB block, and the class-AB block sits over the middle of the output stage.

Nets between blocks run on vertical m4 lines. A line drops through a via stack onto the track of its net in each block that it serves, and the track is stretched along its channel to meet the line. Lines never bend, so they never cross, and each line has an x of its own. A drop onto an m2 track is placed only where no riser of another net crosses that track, and the script stops with an error when a drop meets one. Where one line cannot reach every block, the net has two lines joined by a track of a block that both reach (pbias joins its bias and class-AB lines on the summing stage's pbias track, and nbias joins its two lines on the input block's nbias track).

Short nets
----------

gp and gn carry the loop. Each is one m4 line (x 76.43 and 78.8) from the summing stage's lower channel through the class-AB channel to the gate strap of its output device, 105 um and 110 um long, with the drains of xmpc_r and xmnc_r and the floating pair on the two tracks that it drops onto before the gate strap. The output stage is placed at x 74.06 so that each line lies over a source stripe of its device, midway between two drain risers, where it drops onto the gate strap. out is the output stage's m3 bus, which every drain riser of both devices joins, and it reaches the bottom plates of the two Miller capacitors through m2 branches.

The Miller loops are mirrored about the output pair. The gate strap of xmpo runs out on m2 to xrzp at the left, and the resistor's other end climbs on m4 and crosses over the top of xccp onto its top plate. gn does the same on the right, from the gate strap of xmno through xrzn to xccn. The bottom plates face the output pair and are reached at the via3 strip along their inner edge. No m3 other than the plates themselves runs under the capacitors, and no top-level line passes over them.

The folding nodes top_l and top_r are the drains of the NMOS pair and of the sinks, which meet the top sources and the PMOS cascodes on the summing stage's upper channel. bot_l and bot_r are the drains of the PMOS pair, which meet the bottom mirror and the NMOS cascodes on the summing stage's lower channel. Each of the four has one m4 line at the left edge of the core (x 5.5, 9.7, 11.9 and 15.0). fa and fb stay inside the summing stage, on the tracks of its lower channel.

Supplies
--------

The output stage's metal is sized for a short of out to either rail. The current limiter, which is still to come, will hold that current to 20 mA, so every cut and wire from the stripes of xmno and xmpo to the out, avss and avdd ports is sized for 20 mA at the DC ratings of the kit's technology LEF (sky130_fd_sc_hd, layer sections) at 90 C:

======  ==============================
Layer   Rating
======  ==============================
mcon    0.36 mA a cut
via1    0.29 mA a cut
via2    0.48 mA a cut
via3    0.48 mA a cut
m1, m2  2.8 mA for each um of width
m3, m4  6.8 mA for each um of width
======  ==============================

A stripe carries the current of two fingers, 1.33 mA in xmno (30 fingers) and 0.67 mA in xmpo (60 fingers). It meets each strap of its net through a column of via1 cuts (5 in xmno, 3 in xmpo) that holds the stripe's whole current, and its riser meets each strap through a column of via2 cuts (3 and 2). No strap gathers current from more than one stripe, because every stripe has its own riser. The generator covers each stripe with mcon (27 cuts in xmno, 41 in xmpo), but draws its m1 only 0.23 um wide. The straps are spread along the stripes for that reason, so that the longest stretch of m1 between a strap and the end of its stripe, or the point midway to the next strap, carries at most 0.40 mA in xmno and 0.23 mA in xmpo. The supply tracks are 3.2 um wide and the out bus 3.0 um. Each supply track has a line of the output stage's own (m4, 3.2 um wide) to its port at the core's bottom edge, joined to the track by 49 via3 cuts. The avss line is only as long as its track is wide.

The other four blocks draw 0.94 mA together at the fast corners, which is 1.3 times 60 uA (bias), 250 uA (input), 350 uA (summing) and 60 uA (class-AB). They are fed from the output stage's supply tracks by m4 lines 1 um wide: avdd at x 48.6 (output, bias, summing, input) and 63.73 (output, class-AB, summing, input), avss at x 89.5 (output, class-AB, summing, input) and 43.0 (bias, summing, input). A line drops through 2 by 2 via3 onto the output stage's m3 tracks and through 2 by 2 via2 and via3 onto the m2 tracks of the other blocks. Because the two lines of a supply are joined in several blocks, the share of each drop, line and m2 track is not fixed, and each is sized for the four blocks together. The output stage's own lines and tracks carry that current too, 20.94 mA in all. In a block, avdd is the track nearest the PMOS row and avss the track nearest the NMOS row, and the source straps and guard rings reach them through risers with one cut a level. The via2 of such a riser would hold its whole block's current, and its via1 carries the share of one stripe.

The tables give each path's cuts or width in the built GDS, with the current that it is sized for and the rating of what is counted. A window is x1 y1 x2 y2 in um in the core's frame. Cuts are counted inside it. A width is the metal's extent along the window's long side, which lies across the path, and a window across several risers holds several pieces of that width.

=========  =============================  =====================  ===============================  ==================  ==================
Path       Item                           Window                 Cuts or width                    Sized for           Rating
=========  =============================  =====================  ===============================  ==================  ==================
out, avss  xmno stripes to straps, via1   61.9 5.5 86.4 14.8     310, 5 at each of 62 crossings   1.33 mA a crossing  1.45 mA a crossing
out, avss  xmno straps to risers, via2    61.9 5.5 86.4 14.8     186, 3 at each crossing          1.33 mA a crossing  1.44 mA a crossing
out, avss  xmno stripe, mcon              63.6 5.2 64.0 15.2     27                               1.33 mA             9.72 mA
out, avss  xmno stripe, m1                63.5 6.0 64.1 6.05     0.23 um                          0.40 mA             0.64 mA
out        xmno drain risers, m3          61.9 17.0 86.4 18.0    16 of 0.4 um                     1.33 mA each        2.72 mA each
avss       xmno source risers, m3         61.9 3.4 86.4 3.9      15 of 0.4 um                     1.33 mA each        2.72 mA each
out, avdd  xmpo stripes to straps, via1   50.0 27.4 98.1 39.9    366, 3 at each of 122 crossings  0.67 mA a crossing  0.87 mA a crossing
out, avdd  xmpo straps to risers, via2    50.0 27.4 98.1 39.9    244, 2 at each crossing          0.67 mA a crossing  0.96 mA a crossing
out, avdd  xmpo stripe, mcon              51.75 26.2 52.15 41.2  41                               0.67 mA             14.76 mA
out, avdd  xmpo stripe, m1                51.7 27.0 52.2 27.05   0.23 um                          0.23 mA             0.64 mA
out        xmpo drain risers, m3          50.0 23.0 98.1 24.5    31 of 0.4 um                     0.67 mA each        2.72 mA each
avdd       xmpo source risers, m3         50.0 42.5 98.1 43.0    30 of 0.4 um                     0.67 mA each        2.72 mA each
out        out bus, m3                    74.43 18.5 74.48 22.8  3.0 um                           20 mA               20.4 mA
avss       avss track, m3                 76.3 -0.5 76.4 3.7     3.2 um                           20.94 mA            21.76 mA
avss       own line onto the track, via3  72.3 0.0 75.8 3.3      49                               20.94 mA            23.52 mA
avss       own line, m4                   71.9 0.3 76.2 0.4      3.2 um                           20.94 mA            21.76 mA
avdd       avdd track, m3                 58.1 42.7 58.2 46.9    3.2 um                           20.94 mA            21.76 mA
avdd       own line onto the track, via3  54.3 43.1 57.8 46.4    49                               20.94 mA            23.52 mA
avdd       own line, m4                   53.9 20.0 58.2 20.1    3.2 um                           20.94 mA            21.76 mA
=========  =============================  =====================  ===============================  ==================  ==================

====  =============================================  =========================  =============  =========  ============
Path  Item                                           Window                     Cuts or width  Sized for  Rating
====  =============================================  =========================  =============  =========  ============
avdd  line at x 48.6, drop on output, via3           48.0 44.185 49.2 45.385    4              0.94 mA    1.92 mA
avdd  line at x 48.6, drop on bias, via2, via3       48.0 76.1 49.2 77.3        4 each         0.94 mA    1.92 mA each
avdd  line at x 48.6, drop on summing, via2, via3    48.0 152.92 49.2 154.12    4 each         0.94 mA    1.92 mA each
avdd  line at x 48.6, drop on input, via2, via3      48.0 210.7 49.2 211.9      4 each         0.94 mA    1.92 mA each
avdd  line at x 63.73, drop on output, via3          63.13 44.185 64.33 45.385  4              0.94 mA    1.92 mA
avdd  line at x 63.73, drop on class-AB, via2, via3  63.13 77.1 64.33 78.3      4 each         0.94 mA    1.92 mA each
avdd  line at x 63.73, drop on summing, via2, via3   63.13 152.92 64.33 154.12  4 each         0.94 mA    1.92 mA each
avdd  line at x 63.73, drop on input, via2, via3     63.13 210.7 64.33 211.9    4 each         0.94 mA    1.92 mA each
avss  line at x 89.5, drop on output, via3           88.9 1.0 90.1 2.2          4              0.94 mA    1.92 mA
avss  line at x 89.5, drop on class-AB, via2, via3   88.9 68.1 90.1 69.3        4 each         0.94 mA    1.92 mA each
avss  line at x 89.5, drop on summing, via2, via3    88.9 120.9 90.1 122.1      4 each         0.94 mA    1.92 mA each
avss  line at x 89.5, drop on input, via2, via3      88.9 197.7 90.1 198.9      4 each         0.94 mA    1.92 mA each
avss  line at x 43.0, drop on bias, via2, via3       42.4 68.1 43.6 69.3        4 each         0.94 mA    1.92 mA each
avss  line at x 43.0, drop on summing, via2, via3    42.4 120.9 43.6 122.1      4 each         0.94 mA    1.92 mA each
avss  line at x 43.0, drop on input, via2, via3      42.4 197.7 43.6 198.9      4 each         0.94 mA    1.92 mA each
avdd  line at x 48.6, m4                             47.5 50.0 49.7 50.1        1.0 um         0.94 mA    6.8 mA
avdd  line at x 63.73, m4                            62.6 48.0 64.8 48.1        1.0 um         0.94 mA    6.8 mA
avss  line at x 89.5, m4                             88.4 48.0 90.6 48.1        1.0 um         0.94 mA    6.8 mA
avss  line at x 43.0, m4                             41.9 106.0 44.1 106.1      1.0 um         0.94 mA    6.8 mA
avdd  bias track, m2                                 47.4 76.0 47.45 77.4       0.4 um         0.94 mA    1.12 mA
avss  bias track, m2                                 47.4 68.0 47.45 69.4       0.4 um         0.94 mA    1.12 mA
avdd  class-AB track, m2                             65.0 77.0 65.05 78.4       0.4 um         0.94 mA    1.12 mA
avss  class-AB track, m2                             88.0 68.0 88.05 69.4       0.4 um         0.94 mA    1.12 mA
avdd  summing track, m2                              47.4 152.82 47.45 154.22   0.4 um         0.94 mA    1.12 mA
avss  summing track, m2                              47.4 120.8 47.45 122.2     0.4 um         0.94 mA    1.12 mA
avdd  input track, m2                                49.6 210.6 49.65 212.0     0.4 um         0.94 mA    1.12 mA
avss  input track, m2                                47.4 197.6 47.45 199.0     0.4 um         0.94 mA    1.12 mA
====  =============================================  =========================  =============  =========  ============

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
avdd       m4     bottom end of its own line at x 56.06
avss       m4     bottom end of its own line at x 74.06
inp, inn   m2     left end of the input block's tracks
out        m3     middle of the out bus, x 74.06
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
