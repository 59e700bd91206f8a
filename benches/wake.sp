wake-up from power-down, inp held near each rail, trim codes 0 and 63
.include ../circuits/ocarail.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd ibias reference
xload out mid load

vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* enable rises at 0.5 us
ven enable_source 0 pwl(0 0 0.5u 0 0.501u {dvdd})
ren enable_source enable 50

vin in 0 0.3
rin in inp 50

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(enable)
let vsup = @vdd[dc]
let vlogic = @vdv[dc]
let low = 0.3
let high = vsup - 0.3

* from enable at half of dvdd to out within 1 mV of its final value
foreach code 0 63
  if $code gt 0
    let level = vlogic
  else
    let level = 0
  end
  foreach bit 5 4 3 2 1 0
    alter vt$bit dc = $&level
  end
  * side 0 holds inp at 0.3 V, side 1 at vdd - 0.3 V
  foreach side 0 1
    let input = low + $side * (high - low)
    alter vin dc = $&input
    tran 1n 2.5u
    wrdata curve_wake_{$code}_{$side}.txt v(enable) v(out)
    meas tran edge when v(enable)=$&vlogic*0.5 rise=1
    meas tran final avg v(out) from=2u to=2.5u
    let error = abs(v(out) - final)
    meas tran settled when error=1m fall=last from=0.5u to=2.5u
    let wake_us = (settled - edge) * 1e6
    echo "wake_us = $&wake_us"
    destroy
  end
end
.endc
.end
