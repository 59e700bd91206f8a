Trim DAC
========

ocarail_trim is a 6-bit current-steering DAC that sinks a constant current from the two top folding nodes of the summing stage. Each bit k steers 2^k unit currents to trim_up when its pin is high and to trim_dn when it is low, so the sum of the two currents does not depend on the code. The unit current is derived from the NMOS tail line, so the correction follows the tail current over process, supply and temperature. The netlist is circuits/ocarail_trim.spice (schematic, hand-written).

Ports
-----

========  =========  ======================  ==========================================
Port      Direction  Range                   Description
========  =========  ======================  ==========================================
avdd      supply     3.0 V to 3.6 V          analog supply
avss      ground     0 V                     analog ground and substrate
dvdd      supply     1.62 V to 1.98 V        code supply, leakage only
nbias     input      about 1.0 V             gate line of the NMOS input tail
trim_up   output     0.9 V to avdd           sink, 2^k units for each high bit
trim_dn   output     0.9 V to avdd           sink, 2^k units for each low bit
trim5..0  input      0 or dvdd               static code, offset binary, trim5 is the MSB
========  =========  ======================  ==========================================

The block loads nbias with one gate of w=10 l=2 (20 um2, a twelfth of the tail's gate area) and draws about 15 uA from avdd for its reference branches, on top of the 20 uA that it sinks from the folding nodes.

Structure
---------

A unit source is one nfet_g5v0d10v5 of w=1 l=12. Its 12 um2 of gate give a current sigma of about 2 % to 3 % at a gm/ID near 8. A unit at the tail's own current density would need a width below the kit's minimum, so the units run from a gate line of their own (ngate).

The reference chain has three steps:

1. A device of exactly one tail finger (w=10 l=2) on nbias draws a twelfth of the tail current, 10 uA at typical. A narrower device does not track the tail, because the kit scales the corner shift of the threshold with the inverse of the width.
2. A PMOS mirror of two diode devices and one output device (w=4 l=4 each) halves this, to 5 uA.
3. The 5 uA runs into 16 units wired as a diode, which sets ngate so that every unit carries 1/16 of it (0.31 uA).

The 63 switched units therefore carry nominally 1/6 of the tail current, 19.7 uA at 120 uA, which gives the amplifier a reach of about 22 mV each way at tt (trim_range bench on the extracted core). Drain voltages that differ between the steps add about 2 % at typical, so the measured total is 20.12 uA.

The units of bit k are 2^k separate instances, built as a binary tree of subcircuits, so every unit draws its own mismatch. Each bit's group drives a pair of NMOS switches (w=1 l=0.5). The on switch has its gate at avdd and acts as a cascode, which holds the group's drain above 1.5 V at every corner. The off switch has its gate at 0 V, at least 1.5 V below its source.

Each bit has its own level shifter. An inverter on dvdd makes the complement of the pin, and two NMOS pull-downs (w=2 l=0.5) driven at dvdd level set a cross-coupled PMOS latch (w=0.42 l=4) on avdd. The latch's two outputs drive the switch pair directly. The pull-downs are wide and short and the pull-ups narrow and long, so that a pull-down driven at dvdd level overturns a pull-up that has the whole of avdd as drive, at the worst crossing of the supply ranges (sf, dvdd at 1.62 V, avdd at 3.6 V).

Static current
--------------

The figures below are from one run of ``make trim-dac`` on commit cd7bca3, which runs benches/trim_dac.sp on circuits/ocarail_trim.spice (schematic) without mismatch. The bench makes nbias with a diode of the tail's size (w=120 l=2) fed by an ideal 120 uA, and holds trim_up and trim_dn at 2.3 V. The LSB is the step of the differential current trim_up minus trim_dn, which is two units.

At tt, 3.3 V, 25 C:

======  ================  ================
Code    trim_up (uA)      trim_dn (uA)
======  ================  ================
0       0.000014          20.122
31      9.904             10.218
32      10.218            9.904
63      20.122            0.000014
======  ================  ================

Over the corners:

=========  ==========  =========  ========  ===========  =============  ==========  ===========
Corner     Total (uA)  Unit (uA)  LSB (uA)  DNL at 32    Unit Vds over  dvdd (nA)   avdd bias
                                            (LSB)        Vdsat (V)                  (uA)
=========  ==========  =========  ========  ===========  =============  ==========  ===========
tt         20.12       0.3194     0.6388    -0.017       1.65           0.017       15.2
slow_cold  19.72       0.3130     0.6261    -0.017       1.36           0.010       14.9
slow_hot   19.86       0.3153     0.6305    -0.023       1.32           0.048       15.0
fast_cold  20.44       0.3245     0.6489    -0.012       1.97           0.012       15.3
fast_hot   20.46       0.3248     0.6495    -0.013       1.88           0.41        15.3
=========  ==========  =========  ========  ===========  =============  ==========  ===========

With the tail held at 120 uA, the total moves by 3.7 % from slow_cold to fast_hot. The bench also steps avdd from 3.0 V to 3.6 V at each corner, which raises the total by 1.3 % to 1.5 % (19.97 uA to 20.26 uA at tt), so the rest comes from process and temperature. The systematic DNL is largest at the MSB carry and stays below 0.025 LSB. The dvdd current is leakage and is taken from a transient after power-up. The current into the off side (14 pA at 25 C, 15 pA at 85 C) is set by the simulator's gmin on the switch junctions, so the real leakage of the off switches is below what the bench resolves, and well under 0.001 LSB.

Mismatch
--------

In the same run, benches/trim_dac.sp at tt with mismatch seeds 1 to 24 on circuits/ocarail_trim.spice (schematic) gives the following. The bench's tail diode has mismatch too, so the spread of the total includes it.

==============================  ===============================
Figure                          Seeds 1 to 24
==============================  ===============================
DNL at the 31 to 32 carry       rms 0.12 LSB, -0.24 to +0.28 LSB
Worst DNL at any code           0.28 LSB
Worst INL                       0.16 LSB
Total current                   mean 20.06 uA, sigma 3.0 %
==============================  ===============================

Injection node voltages
-----------------------

The same bench sweeps trim_up at code 63. Below the on switch's source voltage the switch leaves saturation and the group's drain follows the node, so the current falls slowly with the unit's output conductance.

=========  =====================  =====================  ========================
Corner     Within 0.1 % above     Within 1 % above       Change from 2.3 V
           (V)                    (V)                    to 1.9 V (%)
=========  =====================  =====================  ========================
tt         1.82                   0.76                   -0.07
slow_cold  1.51                   0.66                   -0.01
slow_hot   1.59                   0.72                   -0.02
fast_cold  2.03                   0.84                   -0.16
fast_hot   2.03                   0.84                   -0.16
=========  =====================  =====================  ========================

The block therefore needs at least 0.85 V on trim_up and trim_dn. The folding nodes sit 0.36 V to 0.49 V below avdd at code 32 (2.5 V to 3.24 V over the corners, schematic), well above this. Both nodes sit at nearly the same voltage in the amplifier, so the change with node voltage scales the reach and does not shift the code's mid point.

Level shifter crossing
----------------------

benches/trim_shifter.sp (``make trim-shifter`` on commit cd7bca3) runs circuits/ocarail_trim.spice (schematic) at sf with avdd at 3.6 V and dvdd at 1.62 V. Each supply ramps in 3 us, the second one 5 us after the first. At 20 us every pin flips to the complement with both supplies up, which makes every latch overturn a state that it holds. Every bit's switch drive is checked after power-up and after the flip, and the code is also read back from the two currents.

=====  ===========  ======  ===================  ================  ===================
Temp   Order        Code    Read after power-up  Read after flip   Bit 0 flip (ns)
=====  ===========  ======  ===================  ================  ===================
-40 C  avdd first   42      42                   21                2.2
-40 C  avdd first   21      21                   42                1.0
-40 C  dvdd first   42      42                   21                2.2
-40 C  dvdd first   21      21                   42                1.0
85 C   avdd first   42      42                   21                2.8
85 C   avdd first   21      21                   42                0.9
85 C   dvdd first   42      42                   21                2.8
85 C   dvdd first   21      21                   42                0.9
=====  ===========  ======  ===================  ================  ===================

All 48 bit decisions at each temperature land on the right side. To show the margin, the bench then lowers dvdd in steps with avdd first, and every bit still lands in both phases with dvdd down to 0.9 V at -40 C and 0.7 V at 85 C.

With avdd up and dvdd still down, no pull-down is driven and the latches rest in a state that the schematic does not define. In these runs every latch rested with trim_up selected, so the whole DAC current went to trim_up until dvdd arrived. The buffer no longer starts in that state, since the enable stage keeps it powered down until dvdd is up and enable is high.

The enable stage sits in the same block. In the same bench its pin follows dvdd through 50 Ohm, and en, en_ab and en_out are checked: below 20 % of avdd with avdd up and dvdd still down (avdd first, 5.5 us), and above 80 % of avdd after power-up and after the flip, in both supply orders. A stand-in for ncasc follows avdd at 1.5 V. All 30 checks at each temperature pass (``make trim-shifter`` after the power-down mode was added, which also repeated the code results of the table above).

Running
-------

``make trim-dac`` runs benches/trim_dac.sp at tt, slow_cold, slow_hot, fast_cold and fast_hot and at tt with seeds 1 to 24. ``make trim-shifter`` runs benches/trim_shifter.sp at sf, -40 C and 85 C, and fails when a bit lands on the wrong side. Each run writes its header from ocarail.kit into build/trim_dac/RUN/ or build/trim_shifter/RUN/ and leaves run.log there. Neither target is part of CI.

Both benches use gear integration. Trapezoidal integration rings in the ideal sources' currents after an edge for tens of microseconds, which misreads the code.
