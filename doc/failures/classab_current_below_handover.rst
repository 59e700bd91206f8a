Output quiescent current lost below the handover
================================================

In the first cut the output stage ran at 703 uA at mid-supply but about 200 uA at a common mode of 0.3 V (tt, loop bench operating point with the load). Output gm and p2 halved below the handover, and the lowest phase and gain margins sat there.

The top sources are sized for the NMOS pair's draw of 60 uA a side. When the current switch hands the tail to the PMOS pair, nothing drew that current, so the floating pair carried 158 uA instead of about 98 uA. A larger floating-pair current takes a larger share of the translinear loop, which leaves less gate drive for the output devices.

ocarail_input now mirrors the switched tail current into two NMOS sinks on top_l and top_r, each at half of it (xmpsk, xmnkd, xmnk_l, xmnk_r). They draw what the NMOS pair draws above the handover, so the summing branches carry the same current at every common mode. The loop bench at tt (schematic) then gave an output current of at least 620 uA in the device that does not carry the load, over the whole range. The sinks cost 150 uA below the handover and nothing at mid-supply, where the iq row is taken.
