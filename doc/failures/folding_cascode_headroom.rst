Folding cascodes in triode at the hot corners
=============================================

The first cut lost most of its open-loop gain whenever the PMOS pair served at the hot corners. The loop bench at fast_hot (schematic) gave 62.4 dB at a common mode of 0.15 V and 71.0 dB at 0.44 V, against 89.7 dB at mid-supply, and fs at 85 C and 3.6 V fell to 59.5 dB.

The room between avdd and gp is the output PMOS gate drive, about 0.75 V at fast_hot. The top sources (w=256 l=6 at 160 uA) needed 0.46 V of Vdsat of it, so the right folding cascode had 0.23 V across it against 0.25 V of Vdsat. The left one sat in triode from 0.15 V to 1.4 V, since its branch carried the PMOS pair's whole tail as well.

The top sources are now w=384 l=4, with 0.31 V of Vdsat, and the pbias reference family moved to l=4 with them so that the mirror ratio does not depend on length. The cascodes are w=240 l=1 (0.16 V of Vdsat at 100 uA), and the wider pcasc diode (w=2.4) leaves the top sources about 0.45 V. With the sinks of the class-AB repair the cascodes carry about 100 uA at every common mode. An operating point at fast_hot (schematic) then gave 0.15 V to 0.24 V of margin on every cascode, and the loop bench gave at least 75.5 dB over the whole common-mode range at the corners and crossings (see Crossing runs).
