Look-up tables swept outside the kit's mode, and currents interpolated linearly
===============================================================================

The first tables of `make luts` were swept with a .spiceinit that set only one thread, while every bench runs in the compatibility mode (`ngbehavior=hsa`) that the kit's own ngspice start-up file asserts for the nf and w handling of its device models. The tables therefore held devices that the benches never simulate. Sweeping in that mode moved the slow_cold headroom table by as much as 23 mV for the NMOS stack at 8 /V gm/ID (2.711 V before, 2.688 V after), and the gate-capacitance test now runs in the same mode.

The table lookup also interpolated every quantity linearly between grid points of vsb and vds. A current falls by a factor per step of vsb, so the linear mean overstates it: on the nfet table at tt, 25 C, l=1 and vds 1.2 V, at vsb 0.15 V between the grid points 0 and 0.3 V, the linear mean is 1.6 times the geometric one at vgs 0.6 V to 0.8 V and 3 % above it at 1.2 V. Currents and conductances are now interpolated geometrically, with a test against a known EKV device. `make size CORNER=tt` moved by 0.1 degree of phase margin, since most core devices sit at vsb on the grid.

Both come from one cause: the sweep had its own copy of the run set-up. The .spiceinit of every batch run is now the one string in the kit module.
