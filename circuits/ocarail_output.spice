.subckt ocarail_output avdd avss gp gn out en enb

* common-source pair
xmpo out gp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 nf=60 ad=261 as=269.7 pd=34.8 ps=65.96   $ about 11 mS at 820 uA, for p2 above twice the highest ugb
xmno out gn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=87 as=92.8 pd=17.4 ps=38.56      $ matches the pmos gm, sinks 0.33 mA at 0.15 V from avss

* miller compensation with nulling resistors
xrzp gp ccp avss sky130_fd_pr__res_high_po_1p41 l=1.5                                   $ about 620 Ohm, zero above the ugb, keeps 10 dB of gain margin
xccp ccp out sky130_fd_pr__cap_mim_m3_1 w=28 l=28                                        $ 1.6 pF, half the miller capacitance, sets ugb with the pair's gm
xrzn gn ccn avss sky130_fd_pr__res_high_po_1p41 l=1.5                                   $ as xrzp
xccn ccn out sky130_fd_pr__cap_mim_m3_1 w=28 l=28                                        $ as xccp

* power-down holds of the miller inner nodes
* A pin driven by another source in power-down would couple its edges through the capacitors
* onto the gates and turn the output devices on, so the capacitors' inner nodes are held too.
xmhcp ccp en avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=11.6 pd=1.16 ps=22.32   $ about 200 ohm, takes the edge current of xccp under 1 ns edges on out
xmhcn ccn enb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.64 as=4.64 pd=17.16 ps=17.16       $ as xmhcp
.ends
