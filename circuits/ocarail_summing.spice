.subckt ocarail_summing avdd avss pbias pcasc ncasc vabp vabn top_l top_r bot_l bot_r gp gn

* top sources
xmpt_l top_l pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=384 l=4 nf=16 ad=111.4 as=125.3 pd=9.28 ps=58.44   $ 160 uA at 0.31 V of vdsat, whole tail, dac and branch minimum
xmpt_r top_r pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=384 l=4 nf=16 ad=111.4 as=125.3 pd=9.28 ps=58.44   $ matches xmpt_l

* folding cascodes
xmpc_l fa pcasc top_l avdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=16 ad=69.6 as=78.3 pd=9.28 ps=40.44   $ 100 uA at 0.16 V of vdsat, fits under gp at fast_hot
xmpc_r gp pcasc top_r avdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=16 ad=69.6 as=78.3 pd=9.28 ps=40.44   $ matches xmpc_l

* floating source, copy of the class-ab pair
xmnf_l fa vabn fb avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=11.6 pd=1.16 ps=22.32   $ same size and gate as xmnab, so fa and fb sit at the voltages of gp and gn
xmpf_l fb vabp fa fa sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=6 ad=17.4 as=23.2 pd=3.48 ps=24.64   $ same size and gate as xmpab, own well

* bottom cascodes
xmnc_l fb ncasc bot_l avss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 nf=12 ad=34.8 as=40.6 pd=6.96 ps=28.12  $ up to 280 uA while slewing
xmnc_r gn ncasc bot_r avss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 nf=12 ad=34.8 as=40.6 pd=6.96 ps=28.12   $ matches xmnc_l

* bottom mirror, low-voltage cascode
xmnb_l bot_l fb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8 ad=11.6 as=14.5 pd=4.64 ps=15.8   $ short, so the mirror pole sits well above the phase crossing
xmnb_r bot_r fb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8 ad=11.6 as=14.5 pd=4.64 ps=15.8   $ matches xmnb_l
.ends
