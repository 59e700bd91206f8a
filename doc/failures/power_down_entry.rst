Output pulled past its span on entry into power-down
====================================================

The first enable shifter drove every hold from one edge: en to the PMOS holds and enb, one inverter later, to the NMOS holds. The entry bench (schematic, tt) gave an excursion of 63.5 mV with out at 0.3 V, against the 5 mV of the pd_entry row. gp reached avdd about 2 ns before gn reached avss, and in those 2 ns the NMOS output device still sank the load current and the quiescent current that the PMOS device no longer supplied, about 0.9 mA into 11.6 pF. No inverter sizing closes that, since 5 mV allows a skew of about 70 ps.

Two remedies failed on the way. Holding vabp and vabn first, ahead of the other holds, turned off the floating pair's copy in the summing stage as well, which carries the bottom mirror's input, so gn lost its sink, the loop lost its hold on out, and the excursion grew to 91.8 mV. Passing the floating pair's gates from the stack lines through switches, and holding only those gates first, kept the loop but kicked the gates by up to 0.16 V through the switches' gate edges and turned the NMOS half off faster than the PMOS half, 7 mV to 29 mV over the corners.

The shifter now has three groups of holds. The stack lines vabn and vabp are held first, through long devices whose gates ramp over about 50 ns, so both output devices' quiescent current falls together while the loop keeps out in place, and the device that carries the load is the last one on. The bias holds and the holds on gp, gn and the Miller nodes follow about 100 ns later, when only that device still conducts, so turning it off moves out towards mid-supply. The entry bench then gives at most 2.4 mV (fast_cold) over the five corners on the schematic, and both output devices are below 1 uA 200 ns after the edge.
