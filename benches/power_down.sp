supply current and output leakage in power-down
.include ../circuits/ocarail.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
* the reference has a supply of its own, so avdd carries the buffer's current alone
vreference reference_supply 0 {vdd}
xref reference_supply ibias reference
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32
ven enable_source 0 0
ren enable_source enable 50

vin in 0 {vdd/2}
rin in inp 50

* another source forces out during the leakage runs, and is disconnected before them
vforce force 0 0.15
rforce force out 1e15

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

.control
set num_threads=1
save i(vdd) i(vdv) i(vforce)

* supply current
tran 10n 10u
meas tran avdd_current avg i(vdd) from=5u to=10u
meas tran dvdd_current avg i(vdv) from=5u to=10u
let current_ua = (-(avdd_current + dvdd_current)) * 1e6
echo "current_ua = $&current_ua"

* leakage into out held near each rail, load resistor lifted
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
end
.endc
.end
