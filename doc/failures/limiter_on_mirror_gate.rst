Current limiter acting on the bottom mirror's gate rang after a short
====================================================================

The first limiter needed only four devices a side. The replica's current above its threshold was mirrored onto fb, the gate line of the summing stage's bottom mirror: the PMOS output's limiter took current from fb, so the mirror pulled less and gp and gn rose, and the NMOS output's limiter fed fb, so the mirror pulled gp and gn down. In the short bench at tt on the schematic it held 11.6 mA into avss and 12.6 mA from avdd, but after out was shorted to avss the current stayed above 40 mA for 0.25 us and then rang for three cycles (6.5 mA to 14 mA, about 30 ns a cycle) before it settled.

Two causes. The Miller capacitors couple the output's fall into gp and gn, and the only current that can lift them back while the NMOS pair is fully steered is what the top source gives xmpc_r beyond the pair's draw, about 40 uA, however much current the limiter takes from fb. And the limiter's loop ran through the mirror, the bottom cascode and the floating pair, whose poles lie close to the loop's own crossing.

The limiter now lifts gp and pulls gn directly. The replica's excess goes through a diode and two small mirrors to a clamp on the output device's gate, six devices a side, with a mirror gain of four in all and short devices, so that the two diode poles sit far above the loop's crossing. The clamp can carry far more than the summing stage, so gp and gn recover within about 30 ns. At tt on the schematic the current then settles to 12.8 mA into avss and 13.4 mA from avdd without ringing, and to between 11.9 mA and 14.8 mA at the five corners.
