.subckt ocarail_limit avdd avss nbias pbias gp gn

* pmos output limit, for out shorted to avss
* The replica's current above the threshold is mirrored twice and lifts gp. The threshold sits
* above the replica's current at 2 mA of output current, and the low mirror gain keeps the
* limiter's loop well below the poles of its two diodes.
xmpr senp gp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.74 as=1.74 pd=4.16 ps=4.16      $ 1/300 of the output pmos, its finger length
xmnth senp nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5.8 as=5.8 pd=11.16 ps=11.16   $ 10 uA threshold, one reference copy
xmnd senp senp avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=3.16 ps=3.16    $ takes the excess
xmnm pullp senp avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=5.16 ps=5.16   $ two copies of the excess
xmpd pullp pullp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=5.16 ps=5.16  $ short, so its pole sits far above the limiter's loop
xmpc gp pullp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.64 as=4.64 pd=9.16 ps=9.16    $ gain of four in all, lifts gp against the summing stage's 120 uA at 13 mA

* nmos output limit, for out shorted to avdd
xmnr senn gn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=2.16 ps=2.16     $ 1/300 of the output nmos, its finger length
xmpth senn pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=13.92 as=13.92 pd=25.16 ps=25.16 $ 10 uA threshold, one reference copy
xmpe senn senn avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=5.16 ps=5.16   $ takes the excess
xmpm pulln senn avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.64 as=4.64 pd=9.16 ps=9.16   $ two copies of the excess
xmne pulln pulln avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=3.16 ps=3.16  $ short, as xmpd
xmnc gn pulln avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=5.16 ps=5.16    $ gain of four in all, pulls gn against the summing stage's 100 uA
.ends
