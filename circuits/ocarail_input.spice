.subckt ocarail_input avdd avss inp inn nbias vswitch top_l top_r bot_l bot_r

* nmos pair, active from the handover up to the top rail
xmn1 top_r inp tailn avss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=8 ad=23.2 as=29 pd=4.64 ps=25.8     $ 160 um2 for offset, moderate inversion for headroom
xmn2 top_l inn tailn avss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=8 ad=23.2 as=29 pd=4.64 ps=25.8   $ matches xmn1
xmnt tailn nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 nf=12 ad=34.8 as=40.6 pd=6.96 ps=28.12 $ 120 uA, 12 copies of the reference

* current switch, takes the tail below the handover
xmnsw swd vswitch tailn avss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=16 ad=46.4 as=52.2 pd=9.28 ps=30.44 $ density of the pair, so the handover sits at vswitch
xmpsd swd swd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=192 l=1 nf=16 ad=55.68 as=62.64 pd=9.28 ps=34.44    $ mirror in
xmpst tailp swd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=192 l=1 nf=16 ad=55.68 as=62.64 pd=9.28 ps=34.44   $ pmos tail, 0.15 V of vdsat at 120 uA

* pmos pair in its own well, active from the bottom rail to the handover
xmp1 bot_r inp tailp tailp sky130_fd_pr__pfet_g5v0d10v5 w=240 l=2 nf=12 ad=69.6 as=81.2 pd=6.96 ps=48.12   $ gm equal to the nmos pair at 60 uA
xmp2 bot_l inn tailp tailp sky130_fd_pr__pfet_g5v0d10v5 w=240 l=2 nf=12 ad=69.6 as=81.2 pd=6.96 ps=48.12   $ matches xmp1

* wire load estimate
cw1 tailn avss 20f
cw2 tailp avss 30f
cw3 swd avss 20f
.ends
