supply current with dvdd absent, each state forced at the start
.include ../circuits/ocarail.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 0
vmid mid 0 {vdd/2}
* the reference has a supply of its own, so avdd carries the buffer's current alone
vreference reference_supply 0 {vdd}
xref reference_supply ibias reference
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32
ven enable 0 0

vin in 0 {vdd/2}
rin in inp 50

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

* For the first 20 ns every state node is tied to the level of vstate, through 1 kOhm:
* first toward a running buffer (the enable stage's x low, the code latches' outputs high),
* then the other way in the second run.
.param running=1
vstate state 0 {vdd*running}
vstate_bar state_bar 0 {vdd*(1-running)}
vforce force 0 pwl(0 1 20n 1 21n 0)
.model force_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
sforce_x xdut.xtrim.xlen.x state_bar force 0 force_switch
sforce_5 xdut.xtrim.xls5.out state force 0 force_switch
sforce_4 xdut.xtrim.xls4.out state force 0 force_switch
sforce_3 xdut.xtrim.xls3.out state force 0 force_switch
sforce_2 xdut.xtrim.xls2.out state force 0 force_switch
sforce_1 xdut.xtrim.xls1.out state force 0 force_switch
sforce_0 xdut.xtrim.xls0.out state force 0 force_switch

.control
set num_threads=1
save i(vdd) i(vdv)

* supply current
foreach running 1 0
  alterparam running = $running
  reset
  tran 10n 10u
  meas tran avdd_current avg i(vdd) from=5u to=10u
  meas tran dvdd_current avg i(vdv) from=5u to=10u
  let absent_ua = (-(avdd_current + dvdd_current)) * 1e6
  echo "absent_ua = $&absent_ua"
  destroy
end
.endc
.end
