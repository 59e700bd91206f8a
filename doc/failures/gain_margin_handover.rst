Gain margin short at the handover
=================================

Once the folding stage and the class-AB current were mended, the phase margin was above 60 degrees everywhere, but the gain margin was only 4.7 dB to 8.5 dB at the handover (a scratch copy of the loop bench with 0.05 V steps, schematic, ff at -40 C with res and cap high the worst), and 9 dB to 12 dB elsewhere.

Two things combined. The nulling resistors (about 1.5 kOhm) put their zero near 90 MHz, below p2, so the loop gain fell at well under 20 dB a decade above the unity-gain frequency while the folding-node, mirror and output poles turned the phase through -180 degrees near 150 MHz. At the handover both pairs conduct, and with pairs at l=2 in strong inversion the summed gm peaked 1.4 to 1.7 times above its value at either end. Lowering the resistor alone traded phase margin for gain margin and could not reach 60 degrees and 10 dB together at ss with res and cap low.

The fix has four parts. The pairs are now l=1, so their gm sum peaks less at the handover (1.27 to 1.43 times). The nulling resistors are res_high_po_1p41 l=1.5 (about 620 Ohm), which puts the zero above p2. The output quiescent current is about 900 uA at tt, and the bottom mirror is w=40 l=1, both to lift the non-dominant poles. The Miller capacitors are 28 um by 28 um, to hold the highest unity-gain frequency down. The lowest figures over the corners and crossings are then 65.9 degrees and 10.3 dB (see Crossing runs), and the lowest unity-gain frequency is 25.8 MHz.
