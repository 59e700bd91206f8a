.subckt ocarail_classab avdd avss pbias nbias vabp vabn gp gn en_ab enb_ab en_out enb_out

* floating pair
xmnab gp vabn gn avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=11.6 pd=1.16 ps=22.32      $ shares the branch current with xmpab, about 45 uA each at mid-supply
xmpab gn vabp gp gp sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=6 ad=17.4 as=23.2 pd=3.48 ps=24.64       $ own well on its source

* nmos stack, sets the nmos output current
xmpsn vabn pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=36 l=4 nf=2 ad=10.44 as=20.88 pd=1.16 ps=38.32   $ 15 uA, 1.5 copies of the pbias reference
xmnsab vabn vabn sn avss sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 ad=4.06 as=4.06 pd=8.16 ps=8.16          $ floating nmos at a third of its current
xmnsno sn sn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=6.25 l=0.5 ad=3.625 as=3.625 pd=7.41 ps=7.41       $ output nmos at 1/48, about 820 uA at tt

* pmos stack, sets the pmos output current
xmnsp vabp nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=2 ad=8.7 as=8.7 pd=16.16 ps=16.16       $ 15 uA, 1.5 copies of the reference
xmpsab vabp vabp sp sp sky130_fd_pr__pfet_g5v0d10v5 w=21 l=1 nf=2 ad=6.09 as=12.18 pd=1.16 ps=23.32    $ floating pmos at a third of its current, own well
xmpspo sp sp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=18.75 l=0.5 nf=3 ad=7.25 as=7.25 pd=8.57 ps=8.57  $ output pmos at 1/48

* power-down holds of the stack lines
* Left at their running values, the stack lines would keep the floating pair conducting
* between the held gp and gn. The holds are long, so that a slow ramp on their gates takes
* the stack currents away gradually on entry.
xmhvp vabp en_ab avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.16 as=1.16 pd=5.16 ps=5.16   $ outpulls the 15 uA sink at slow_cold
xmhvn vabn enb_ab avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.58 as=0.58 pd=3.16 ps=3.16  $ outpulls the 15 uA source at slow_cold

* power-down holds of the output gates
* They follow the stack holds on entry, once both output devices are off.
xmhp gp en_out avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=11.6 pd=1.16 ps=22.32   $ about 200 ohm, gp within 0.3 V of avdd under 1 ns edges on out
xmhn gn enb_out avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.64 as=4.64 pd=17.16 ps=17.16       $ as xmhp
.ends
