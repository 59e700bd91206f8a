.subckt ocarail_output avdd avss gp gn out

* common-source pair
xmpo out gp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 nf=60 ad=261 as=269.7 pd=34.8 ps=65.96   $ 450 uA quiescent, low vdsat at 0.33 mA
xmno out gn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=87 as=92.8 pd=17.4 ps=38.56      $ 450 uA quiescent, low vdsat at 0.33 mA

* miller compensation with nulling resistors
xrzp gp ccp avss sky130_fd_pr__res_high_po w=2 l=8                                           $ zero on p2
xccp ccp out sky130_fd_pr__cap_mim_m3_1 w=26 l=26                                          $ 1.8 pF, half of the miller capacitance
xrzn gn ccn avss sky130_fd_pr__res_high_po w=2 l=2
xccn ccn out sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* wire load estimate
cw1 ccp avss 5f
cw2 ccn avss 5f
cw3 out avss 50f
.ends
