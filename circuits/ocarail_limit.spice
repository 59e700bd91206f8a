.subckt ocarail_limit avdd avss nbias pbias gp gn

* pmos output limit, for out shorted to avss
* The replica's current above the threshold is mirrored twice and lifts gp. Near avdd the output
* device runs in triode and needs the gate drive of about 15 uA in its saturated replica, so the
* threshold sits at twice that. Short devices keep the two diode poles far above the limiter's loop.
xmpr senp gp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.74 as=1.74 pd=4.16 ps=4.16          $ 1/300 of the output pmos, its finger length
xmnth senp nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 nf=3 ad=11.6 as=11.6 pd=12.32 ps=12.32 $ 30 uA threshold, three reference copies
xmnd senp senp avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=3.16 ps=3.16        $ takes the excess
xmnm pullp senp avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.64 as=4.64 pd=9.16 ps=9.16       $ four copies of the excess
xmpd pullp pullp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=5.16 ps=5.16      $ diode of the clamp
xmpc gp pullp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.64 as=4.64 pd=9.16 ps=9.16        $ gain of eight in all, so 16 uA of excess outweighs the summing stage's 120 uA

* nmos output limit, for out shorted to avdd
* Near avss the output device needs the gate drive of about 12 uA in its replica.
xmnr senn gn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=2.16 ps=2.16         $ 1/300 of the output nmos, its finger length
xmpth senn pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 nf=2 ad=13.92 as=27.84 pd=1.16 ps=50.32 $ 20 uA threshold, two reference copies
xmpe senn senn avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=5.16 ps=5.16       $ takes the excess
xmpm pulln senn avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=9.28 pd=1.16 ps=18.32 $ four copies of the excess
xmne pulln pulln avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=3.16 ps=3.16     $ diode of the clamp
xmnc gn pulln avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=5.16 ps=5.16        $ gain of eight in all, pulls gn against the summing stage's 100 uA
.ends
