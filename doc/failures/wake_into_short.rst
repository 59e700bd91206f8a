Current peak at a wake-up into a shorted pin
============================================

With every hold released at the enable edge, the short bench's wake-up case (out shorted to avss through 1 Ohm while powered down, then enable raised with the input driving high) held the limited 14.9 mA at tt on the schematic, but peaked at 117 mA for about 40 ns. The bias lines come back in a chain: nbias charges from the reference current within about 0.2 us, pbias follows only as its sink discharges the top sources' 7 pF of gate, and ncasc follows pbias. Until ncasc is up the reference cascode does not conduct, so nbias overshoots to about 1.5 V, and the current limiter's threshold, three copies of nbias, rises with it. In the same window the NMOS pair draws its tail from the top nodes before the top sources conduct, and pulls gp down through the PMOS folding cascode, so the output device turned fully on before the limiter could act.

Holding the output stage for a fixed delay after the edge did not track the bias. With a delay of about 250 ns at tt the peak stayed at 117 mA at fast_hot and 153 mA at fast_cold, where the delay was short; lengthening it to clear the fast corners took the wake-up time at slow_hot to 0.86 us.

The class-AB stack holds and the holds on gp, gn and the Miller nodes are now released when ncasc rises, which is the last bias line to settle and ends the overshoot of nbias, through a small current on ncasc that discharges a 0.25 pF node in the enable shifter. On the schematic the wake-up into the short then peaks at 15.8 mA to 18.1 mA over the five corners, below the 20 mA of the short_circuit row, and the wake-up time is 0.47 us to 0.66 us.
