Model slew from operating points alone
======================================

The first cut of the model slewed at I / C, with the current from a DC run of the summing stage into its held output gates and the capacitance from an AC run of the same set-up. On the extracted core at tt its rising edge settled to 0.1 % in 78.4 ns against the transistors' 64.3 ns (22 % slow), while the falling edge agreed within 2 %. A schematic run with the tail currents saved showed why. When the input steps up, the NMOS tail's drain jumps by about 1.1 V, and the tail carries 157 uA instead of 126 uA at first, falling back over some 50 ns. No operating point holds that.

A second cut added the excess current of a transient with the output held at the start of the edge. It overshot the other way (rising 11 % early, falling 15 % early at slow_hot), because with the output held the idle PMOS pair keeps conducting on the inn side and the falling edge's handover pause never appears.

The excess is now taken from a transient in which the output follows the quasi-static path that I / C gives, so the idle pair's tail and the tail's drain see nearly the voltages of the real edge. The worst error over the five corners is 9.9 % (fast_hot, falling edge).
