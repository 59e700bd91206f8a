supply current and output leakage in power-down, and supply current with dvdd absent
.include ../circuits/ocarail.spice
.include fixture.spice

* dvdd is present unless dvdd_present is 0
.param dvdd_present=1
vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd*dvdd_present}
vmid mid 0 {vdd/2}
xload out mid load

* the reference has a supply of its own, so avdd carries the buffer's current alone
vreference reference_supply 0 {vdd}
xref reference_supply ibias reference

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32
ven enable_source 0 0
ren enable_source enable 50

vin in 0 {vdd/2}
rin in inp 50

* another source forces out during the leakage runs, and is disconnected before them
vforce force 0 0.15
rforce force out 1e15

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

* With dvdd absent, every state node is tied for the first 20 ns to the level of vstate
* through 1 kOhm: first toward a running buffer (the enable stage's x low, the code
* latches' outputs high), then the other way.
.param push=0
.param running=1
vstate state 0 {vdd*running}
vstate_bar state_bar 0 {vdd*(1-running)}
vpush push_on 0 pwl(0 {push} 20n {push} 21n 0)
.model push_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
spush_x xdut.xtrim.xlen.x state_bar push_on 0 push_switch
spush_5 xdut.xtrim.xls5.out state push_on 0 push_switch
spush_4 xdut.xtrim.xls4.out state push_on 0 push_switch
spush_3 xdut.xtrim.xls3.out state push_on 0 push_switch
spush_2 xdut.xtrim.xls2.out state push_on 0 push_switch
spush_1 xdut.xtrim.xls1.out state push_on 0 push_switch
spush_0 xdut.xtrim.xls0.out state push_on 0 push_switch

.control
set num_threads=1
save i(vdd) i(vdv) i(vforce)

* supply current, enable low
tran 10n 10u
meas tran avdd_current avg i(vdd) from=5u to=10u
meas tran dvdd_current avg i(vdv) from=5u to=10u
let current_ua = -(avdd_current + dvdd_current) * 1e6
echo "current_ua = $&current_ua"
destroy

* supply current with dvdd and enable at 0 V, from each forced state
alterparam dvdd_present = 0
alterparam push = 1
foreach running 1 0
  alterparam running = $running
  reset
  tran 10n 10u
  meas tran avdd_current avg i(vdd) from=5u to=10u
  meas tran dvdd_current avg i(vdv) from=5u to=10u
  let absent_ua = -(avdd_current + dvdd_current) * 1e6
  echo "absent_ua = $&absent_ua"
  destroy
end

* leakage into out held near each rail, load resistor lifted
alterparam dvdd_present = 1
alterparam push = 0
reset
alter @r.xload.rload[resistance] = 1e12
alter rforce = 1m
let vsup = @vdd[dc]
let force_low = 0.15
let force_high = vsup - 0.15
foreach level $&force_low $&force_high
  alter vforce dc = $level
  tran 10n 10u
  meas tran force_current avg i(vforce) from=5u to=10u
  let leakage_na = abs(force_current) * 1e9
  echo "leakage_na = $&leakage_na"
  destroy
end
.endc
.end
