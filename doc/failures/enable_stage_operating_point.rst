Operating point lost with a floating node in the enable stage
=============================================================

The first bias-ready node of the enable stage, waiting, was pulled up by a PMOS on en and pulled down by an NMOS on ncasc. While the buffer runs, en is high, so the pull-up is off and waiting is held only by the pull-down. The model bench at slow_hot on the schematic then failed in its open-loop deck at a common mode of 1.7 V: the operating point converged neither by gmin stepping nor by source stepping, and ngspice's transient fallback settled on a dead point with out at 2.99 V. The same deck converged with ideal sources on the enable stage's outputs, and with the real stage fed from an ideal ncasc, and it converged on the circuits before the power-down mode.

While gmin stepping or source stepping pulls ncasc down, the pull-down is off and waiting floats, set only by gmin and junction leakage, so the stack holds and the output gate holds switch back and forth between the steps. waiting is now a ratioed inverter of ncasc. Its pull-up is a long PMOS on ncasc, which conducts a fraction of a microampere while the buffer runs and is outpulled several times by the NMOS, so waiting is defined at every step of the solution. The open-loop deck at slow_hot converges again, the model bench meets its row there (7.04 %), and the wake-up into a short peaks at 15.9 mA to 18.0 mA over the five corners on the schematic.
