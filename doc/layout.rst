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

Checks
------

signoff/ocarail_core.toml runs the kit's KLayout DRC deck, Magic's full DRC rules and LVS on the core. While a block is drawn, it is checked alone in a configuration of its own under build/scratch/ (not committed), against a copy of its circuit file without the estimated wire loads.
