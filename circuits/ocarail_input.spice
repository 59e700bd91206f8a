.subckt ocarail_input avdd avss inp inn nbias vswitch top_l top_r bot_l bot_r

* nmos pair, active from the handover up to the top rail
xmn1 top_r inp tailn avss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=23.2 as=29 pd=4.64 ps=25.8     $ short, so the gm sum peaks little at the handover
xmn2 top_l inn tailn avss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=23.2 as=29 pd=4.64 ps=25.8   $ matches xmn1
xmnt tailn nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 nf=12 ad=34.8 as=40.6 pd=6.96 ps=28.12 $ 120 uA, 12 copies of the reference

* current switch, takes the tail below the handover
xmnsw swd vswitch tailn avss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=16 ad=46.4 as=52.2 pd=9.28 ps=30.44 $ density of the pair, so the handover sits at vswitch
xmpsd swd swd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=192 l=1 nf=16 ad=55.68 as=62.64 pd=9.28 ps=34.44    $ mirror in
xmpst tailp swd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=192 l=1 nf=16 ad=55.68 as=62.64 pd=9.28 ps=34.44   $ pmos tail, 0.15 V of vdsat at 120 uA

* sinks on the top nodes
* While the pmos pair serves, these sinks draw from top_l and top_r what the nmos pair draws
* above the handover, so the floating pair's current and the output's quiescent current stay put.
xmpsk skd swd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 nf=4 ad=13.92 as=20.88 pd=2.32 ps=27.48  $ 1/4 of the switched tail
xmnkd skd skd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 nf=3 ad=11.6 as=11.6 pd=12.32 ps=12.32  $ density of the tail
xmnk_l top_l skd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=6 ad=17.4 as=23.2 pd=3.48 ps=24.64  $ half the switched tail, 60 uA
xmnk_r top_r skd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=6 ad=17.4 as=23.2 pd=3.48 ps=24.64  $ matches xmnk_l

* pmos pair in its own well, active from the bottom rail to the handover
xmp1 bot_r inp tailp tailp sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=12 ad=69.6 as=81.2 pd=6.96 ps=48.12   $ gm equal to the nmos pair at 60 uA
xmp2 bot_l inn tailp tailp sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=12 ad=69.6 as=81.2 pd=6.96 ps=48.12   $ matches xmp1
.ends
