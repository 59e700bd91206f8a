Current limiter acting in normal operation near the rails
=========================================================

The limiter's first thresholds were 10 uA in each replica, about 3 mA in the output device, set above the replica's current at 2 mA of output current, and each clamp had a mirror gain of four. The short bench met its rows, but the models configuration on the extracted core (commit c608f3f) missed three rows at the fast corners: offset_cm with 12.4 mV and gain_span with 29.5 dB at fast_hot, function with 4.48 mV at fast_hot, and the model bench found no DC gain in its open loop at 3.2 V at fast_cold. On the schematic the offset over the common mode at fast_hot was flat up to about 2.9 V and fell by 12 mV towards VDD - 0.15 V, while senp, the sense line of the PMOS limiter, rose from 0.05 V to 0.63 V.

Near a rail the output device runs in triode. With out at VDD - 0.15 V it sources the load's 0.33 mA and its share of the quiescent current with 0.15 V across it, and it needs the gate drive at which its saturated replica carries 9 uA to 15 uA (the five corners on the schematic without the limiter, highest at fast_cold). The NMOS replica carries 5.5 uA to 11.5 uA with out at 0.15 V. Both exceeded or approached the 10 uA thresholds, so the limiters lifted gp and pulled gn in normal operation.

The thresholds are now 30 uA for the PMOS limiter and 20 uA for the NMOS limiter, twice the worst replica current near each rail, and the mirror gain is eight so that the limit rises less than the threshold. On the schematic, offset_cm is then 0.048 mV at fast_cold and 0.068 mV at fast_hot, as without the limiter, and gain_span is 86.5 dB at fast_hot. The short bench gives 14.2 mA to 15.7 mA into avss and 11.9 mA to 13.7 mA from avdd at tt, slow_cold and fast_cold, still without ringing.
