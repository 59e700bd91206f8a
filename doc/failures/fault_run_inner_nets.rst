Layout fault not caught once the short bench probed inner nets
===============================================================

To read the current limiter's supply currents in a short, the short bench first gained a copy of the limiter driven from the core's pbias, gp and gn. In the CI run of commit 8d70493 the planted fault limit_replica_on_senn was then no longer caught: every run of the short bench on the faulted copy failed with a singular matrix at xdut.xcore.pbias, so the short_circuit row gave no value instead of failing.

A layout fault leaves the drawn core unmatched to its schematic, and signoff then simulates Magic's extraction with generated names for every net but the ports. A deck that names an inner net of the core finds no such node there. The short bench now probes only the pins, as before, and the limiter's copy sits in a bench of its own, short_limiter, which no fault runs. The fault is caught again by the short_circuit row.
