* stand-in for ocarail_core and ocarail_trim, used by the trim procedure's tests

.subckt ocarail_core avdd avss inp inn out ibias trim_up trim_dn
* bias
xm0 ibias ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* input pair and mirror load
xm5 tail ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xm1 diode inn tail avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm2 trim_up inp tail avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm3 diode diode avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 trim_up diode avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
rdn diode trim_dn 1

* output stage
xm6 out trim_up avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xm7 out ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=20 ad=29 as=29 pd=211.6 ps=211.6
.ends

.subckt ocarail_trim avdd avss dvdd ibias trim_up trim_dn trim5 trim4 trim3 trim2 trim1 trim0
* steering reference at 0.6 dvdd
rtop dvdd steer 40k
rbottom steer avss 60k

* unit sources, binary weighted
xs0 s0 ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1 s1 ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 s2 ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 s3 ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4 s4 ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs5 s5 ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* steering pairs
xu0 trim_up trim0 s0 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0 trim_dn steer s0 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1 trim_up trim1 s1 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 trim_dn steer s1 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2 trim_up trim2 s2 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 trim_dn steer s2 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3 trim_up trim3 s3 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 trim_dn steer s3 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4 trim_up trim4 s4 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 trim_dn steer s4 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5 trim_up trim5 s5 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 trim_dn steer s5 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
