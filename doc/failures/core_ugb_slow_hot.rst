Unity-gain bandwidth short at slow_hot
======================================

The first cut had 1.8 pF on each Miller path. benches/loop.sp at slow_hot (schematic) gave 17.3 MHz at the top of the common-mode range and 19.5 MHz in the middle, under the 20 MHz limit. At the same corner the right folding cascode was in triode at mid-supply (0.165 V across it against 0.214 V of Vdsat), because the output PMOS gate sits high when it is hot and the top nodes were only 0.72 V below avdd.

Two changes closed it. The pcasc diode was widened (w=1.6 instead of 1) and the top sources shortened to l=6, which lifts the top nodes to about 0.5 V below avdd and keeps the cascode saturated. Each Miller capacitor was cut to 25 um by 25 um (about 1.27 pF), and both nulling resistors lengthened to 8 um (about 1.5 kOhm), whose zero near p2 gives back the phase that the higher bandwidth costs. The output quiescent current was raised at the same time by narrowing both output replicas to 3/4. The loop bench then gave at least 24.5 MHz and at least 62 degrees at every corner (schematic, CI run).

Note that an intermediate cut had the longer resistor on the gp side only. With the gn side at 0.5 kOhm the lowest phase margin was 59 degrees (fast_hot), against 67 degrees with both at 1.5 kOhm and the same capacitors.
