.subckt ocarail_trim_unit d g s
* w=1 l=12 gives 12 um2 for about 2.5 % current sigma, at the tail's gm/id of about 9
xm d g s s sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* binary groups of separate unit instances, so every unit draws its own mismatch
.subckt ocarail_trim_units2 d g s
x1 d g s ocarail_trim_unit
x2 d g s ocarail_trim_unit
.ends

.subckt ocarail_trim_units4 d g s
x1 d g s ocarail_trim_units2
x2 d g s ocarail_trim_units2
.ends

.subckt ocarail_trim_units8 d g s
x1 d g s ocarail_trim_units4
x2 d g s ocarail_trim_units4
.ends

.subckt ocarail_trim_units16 d g s
x1 d g s ocarail_trim_units8
x2 d g s ocarail_trim_units8
.ends

.subckt ocarail_trim_units32 d g s
x1 d g s ocarail_trim_units16
x2 d g s ocarail_trim_units16
.ends

.subckt ocarail_trim_shifter avdd avss dvdd in out outb

* input inverter on dvdd
xpi inb in dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length, static load
xni inb in avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static load

* latch on avdd
* The pull-downs see only dvdd on their gates and must overturn a pull-up that has the
* whole of avdd as drive. At sf, -40 C, 1.62 V against 3.6 V a pull-down is about 17
* times stronger, so a latch holding the wrong state still overturns.
xna outb in avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 200 uA at 1.62 V, sf -40 C
xnb out inb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xna
xpa outb out avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 12 uA at 3.6 V, sf -40 C
xpb out outb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xpa

* estimated wire capacitance
cw_inb inb avss 2f
.ends

.subckt ocarail_enable_shifter avdd avss enable ncasc en enb en_ab enb_ab en_out enb_out

* ratioed input stage on avdd
* No latch holds the state: x rests at avdd through xpx whenever enable is low, so the
* buffer stays powered down while dvdd is absent, in either supply order. xpx draws its
* current only while enable is high.
xnx x enable avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 V of overdrive at 1.62 V, sf -40 C, outpulls xpx and xpk
xpx x avss avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 3 uA while enable is high, x crosses its threshold within 30 ns
xpk x ab_on avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, snaps x to avdd once ab_on falls

* bias holds: last on entry, first at wake-up
xpd bias_delay x avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise at wake-up
xnd bias_delay x avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=7 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall on entry, about 100 ns
xcd avss bias_delay avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 um2 of gate, about 0.25 pF
xpb enb bias_delay avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three small nmos holds and two logic gates
xnb enb bias_delay avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpb
xpe en enb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two small pmos holds, as xpb
xne en enb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpb

* bias ready
* ncasc is the last bias line to come up at wake-up, and the reference current overshoots until
* it does, so the output stage waits for ncasc to pass the threshold of waiting. waiting is a
* ratioed inverter of ncasc, whose pull-up conducts a fraction of a microampere while the buffer
* runs and nothing while ncasc is held. waiting starts at avss at power-up and xpw cannot charge
* xcw during a fast avdd ramp, so with enable already high the output stage is released before
* the bias is up.
xpw waiting ncasc avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, outpulled by xnw once ncasc is up
xnw waiting ncasc avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a few uA once ncasc is up, several times xpw
xcw avss waiting avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 um2 of gate, tens of ns after ncasc

* class-ab stack holds: ramped first on entry, released last at wake-up
* On entry both stack lines are pulled off over tens of nanoseconds, so the quiescent current
* of both output devices falls together while the loop keeps out in place. At wake-up they
* are released once the bias is ready, so that the current limiter's thresholds are in place
* before the output devices conduct. ab_on is x nor waiting.
xpo1 ab_mid x avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair of the nor
xpo2 ab_on waiting ab_mid avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpo1
xno1 ab_on x avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall on entry
xno2 ab_on waiting avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xno1
xpab enb_ab ab_on avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ramp of about 50 ns on entry
xnab enb_ab ab_on avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast release
xcab avss enb_ab avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 of gate, about 40 fF
xpi ab_off ab_on avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one fast stage, so both ramps start together
xni ab_off ab_on avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpi
xpa en_ab ab_off avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast release
xna en_ab ab_off avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ramp of about 50 ns on entry, as xpab
xca avss en_ab avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcab

* output gate holds: last on entry, with the bias holds, and last at wake-up
* On entry they follow once the output devices are off, because the holds of gp and gn
* switch a few nanoseconds apart. en_out is enb nor waiting.
xpg1 out_mid enb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair of the nor
xpg2 en_out waiting out_mid avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpg1
xng1 en_out enb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates of the pmos holds on gp and ccp
xng2 en_out waiting avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xng1
xpf enb_out en_out avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gates of the nmos holds on gn and ccn
xnf enb_out en_out avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpf

* estimated wire capacitance
cw_x x avss 2f
cw_bias_delay bias_delay avss 2f
cw_waiting waiting avss 2f
cw_ab_on ab_on avss 2f
cw_ab_off ab_off avss 2f
.ends

.subckt ocarail_trim avdd avss dvdd nbias trim_up trim_dn trim5 trim4 trim3 trim2 trim1 trim0 enable ncasc en enb en_ab enb_ab en_out enb_out

* reference from the tail line
* The reference device is one tail finger (w=10 l=2), so it draws 1/12 of the tail current
* (10 uA) and tracks it within 1.5 % over process. A narrower device mistracks by up to 9 %,
* because the kit scales the corner threshold shift with 1/w.
xref pgate nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail finger geometry
xpd1 pgate pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 for 3 % mirror sigma
xpd2 pgate pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpd1
xpo ngate pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of two, 5 uA

* unit gate line
* A unit at the tail's current density would be narrower than the kit allows, so the units
* get a gate line of their own. The 5 uA runs into 16 units wired as a diode, which sets
* 1/16 of it (0.31 uA) in every unit, and the 63 switched units carry 19.7 uA, 1/6 of the tail.
xdiode16 ngate ngate avss ocarail_trim_units16

* weighted sources
xsrc5 tail5 ngate avss ocarail_trim_units32
xsrc4 tail4 ngate avss ocarail_trim_units16
xsrc3 tail3 ngate avss ocarail_trim_units8
xsrc2 tail2 ngate avss ocarail_trim_units4
xsrc1 tail1 ngate avss ocarail_trim_units2
xsrc0 tail0 ngate avss ocarail_trim_unit

* steering switches
* Every on switch is a cascode whose gate is at avdd, so its source stays above 1.5 V and
* the units stay saturated. The off switch has its gate 1.5 V below its source.
xup5 trim_up up5 tail5 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length, carries 4.6 uA at most
xdn5 trim_dn dn5 tail5 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xup5
xup4 trim_up up4 tail4 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 5
xdn4 trim_dn dn4 tail4 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 5
xup3 trim_up up3 tail3 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 5
xdn3 trim_dn dn3 tail3 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 5
xup2 trim_up up2 tail2 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 5
xdn2 trim_dn dn2 tail2 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 5
xup1 trim_up up1 tail1 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 5
xdn1 trim_dn dn1 tail1 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 5
xup0 trim_up up0 tail0 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 5
xdn0 trim_dn dn0 tail0 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 5

* level shifters
xls5 avdd avss dvdd trim5 up5 dn5 ocarail_trim_shifter
xls4 avdd avss dvdd trim4 up4 dn4 ocarail_trim_shifter
xls3 avdd avss dvdd trim3 up3 dn3 ocarail_trim_shifter
xls2 avdd avss dvdd trim2 up2 dn2 ocarail_trim_shifter
xls1 avdd avss dvdd trim1 up1 dn1 ocarail_trim_shifter
xls0 avdd avss dvdd trim0 up0 dn0 ocarail_trim_shifter
xlen avdd avss enable ncasc en enb en_ab enb_ab en_out enb_out ocarail_enable_shifter

* estimated wire capacitance
cw_pgate pgate avss 3f
cw_ngate ngate avss 20f
cw_tail5 tail5 avss 8f
cw_tail4 tail4 avss 5f
cw_tail3 tail3 avss 3f
cw_tail2 tail2 avss 2f
cw_tail1 tail1 avss 2f
cw_tail0 tail0 avss 2f
cw_up5 up5 avss 3f
cw_dn5 dn5 avss 3f
cw_up4 up4 avss 3f
cw_dn4 dn4 avss 3f
cw_up3 up3 avss 3f
cw_dn3 dn3 avss 3f
cw_up2 up2 avss 3f
cw_dn2 dn2 avss 3f
cw_up1 up1 avss 3f
cw_dn1 dn1 avss 3f
cw_up0 up0 avss 3f
cw_dn0 dn0 avss 3f
cw_en en avss 50f
cw_enb enb avss 50f
cw_en_ab en_ab avss 50f
cw_enb_ab enb_ab avss 50f
cw_en_out en_out avss 50f
cw_enb_out enb_out avss 50f
.ends
