Unity-gain bandwidth short at slow_hot
======================================

The first cut had 1.8 pF on each Miller path. benches/loop.sp at slow_hot (schematic) gave 17.3 MHz at the top of the common-mode range and 19.5 MHz in the middle, under the 20 MHz limit. At the same corner the right folding cascode was in triode at mid-supply (0.165 V across it against 0.214 V of Vdsat), because the output PMOS gate sits high when it is hot and the top nodes were only 0.72 V below avdd.

Two changes closed it. The pcasc diode was widened (w=1.6 instead of 1) and the top sources shortened to l=6, which lifts the top nodes to about 0.6 V below avdd and keeps the cascode saturated. Each Miller capacitor was cut to 26 um by 26 um (about 1.37 pF), and the nulling resistor lengthened to 8 um (about 1.5 kOhm), whose zero near p2 gives back the phase that the higher bandwidth costs. The output quiescent current was raised at the same time by narrowing both output replicas to 3/4. The loop bench then gave at least 22.2 MHz and at least 59 degrees at every corner (schematic).
