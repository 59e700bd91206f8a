Bias deadlock at power-up
=========================

The first cut of ocarail_bias cascoded the NMOS sink that feeds the PMOS reference diode, with its cascode gate on ncasc. In benches/buffer.sp at tt (schematic) the buffer came out of the supply ramp with its output stuck at 3.1 V against an input at 1.65 V, and the ibias pin at 24.6 V.

The cause is a loop with a zero-current state. ncasc comes from a PMOS source on pbias, and pbias only appears once the cascoded sink conducts, which needs ncasc. With both at rest the reference cascode is off too, so the 10 uA reference has nowhere to go and drives the pin far above avdd.

The sink on nbias that feeds the PMOS reference diode now has no cascode, so pbias follows nbias directly and ncasc follows pbias. The same bench then gave a start-up time of 0.2 us at every corner.
