.subckt ocarail_bias avdd avss nbias ncasc pbias pcasc vswitch en enb

* reference diode, low-voltage cascode, on the ibias pin
xmnrc nbias ncasc nrefd avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5.8 as=5.8 pd=11.16 ps=11.16   $ cascode, keeps the diode's vds near the tail's
xmnref nrefd nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5.8 as=5.8 pd=11.16 ps=11.16   $ 1 uA/um, the density of the input tail

* pmos diode, low-voltage cascode
* the sink has no cascode, so that pbias never waits for ncasc, which waits for pbias
xmnp pbias nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5.8 as=5.8 pd=11.16 ps=11.16     $ 10 uA copy of the reference
xmppc pbias pcasc pd2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=13.92 as=13.92 pd=25.16 ps=25.16   $ cascode, density of the summing cascodes at 100 uA
xmpref pd2 pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=13.92 as=13.92 pd=25.16 ps=25.16   $ one finger of a summing top source, 1/16

* ncasc: bottom nodes near 0.5 V
xmpnc ncasc pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=13.92 as=13.92 pd=25.16 ps=25.16  $ 10 uA, the pbias reference copied
xmnnc ncasc ncasc avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.58 as=0.58 pd=2.16 ps=2.16     $ narrow diode, vgs of a cascode plus the mirror's headroom

* pcasc: top nodes near avdd - 0.5 V
xmnpcs pcasc nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5.8 as=5.8 pd=11.16 ps=11.16  $ 10 uA
xmppcd pcasc pcasc avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=2 ad=1.392 as=1.392 pd=3.56 ps=3.56  $ narrow diode, leaves the top sources about 0.45 V

* vswitch: handover of the input pairs
xmpvs vswitch pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=13.92 as=13.92 pd=25.16 ps=25.16 $ 10 uA
xmnvs vswitch vswitch avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=2 ad=1.392 as=1.392 pd=3.56 ps=3.56 $ tracks the nmos threshold, handover near 1.22 V at tt

* power-down holds
* nbias takes the reference current to avss, so no mirror of the pin conducts.
xmhnb nbias enb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16   $ 10 uA at about 20 mV
xmhnc ncasc enb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16   $ holds only
xmhvs vswitch enb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ holds only
xmhpb pbias en avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16     $ holds only
xmhpc pcasc en avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16     $ holds only
.ends
