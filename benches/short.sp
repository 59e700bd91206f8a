output shorted to each rail through 1 Ohm and released, and a wake-up into a short, unity gain from the pin
.include ../circuits/ocarail.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd ibias reference
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32

* powered down from 24 us to 28 us
ven enable_source 0 pwl(0 {dvdd} 24u {dvdd} 24.001u 0 28u 0 28.001u {dvdd})
ren enable_source enable 50

* the input drives away from the rail that out is shorted to
vin in 0 pwl(0 {vdd-0.3} 12u {vdd-0.3} 12.001u 0.3 26u 0.3 26.001u {vdd-0.3} 34u {vdd-0.3})
rin in inp 50

* shorts through 1 Ohm, to avss from 2 us to 7 us, to avdd from 14 us to 19 us, and to
* avss again from 26 us, while powered down, to the end
.model short_switch sw vt=0.5 vh=0.1 ron=1m roff=1t
vshort_low low_on 0 pwl(0 0 2u 0 2.001u 1 7u 1 7.001u 0 26u 0 26.001u 1 34u 1)
vshort_high high_on 0 pwl(0 0 14u 0 14.001u 1 19u 1 19.001u 0)
sshort_low out low_end low_on 0 short_switch
rshort_low low_end low_sense 1
vsense_low low_sense 0 0
sshort_high out high_end high_on 0 short_switch
rshort_high high_end high_sense 1
vsense_high avdd high_sense 0

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vsense_low) i(vsense_high)
tran 2n 34u
wrdata curve_short.txt v(out) i(vsense_low) i(vsense_high)

* steady current through each short, over its last microsecond
meas tran low_current avg i(vsense_low) from=6u to=7u
meas tran high_current avg i(vsense_high) from=18u to=19u
let current_low_ma = abs(low_current) * 1000
let current_high_ma = abs(high_current) * 1000
echo "current_ma = $&current_low_ma"
echo "current_ma = $&current_high_ma"

* wake-up into the short to avss, steady and peak current
meas tran wake_current avg i(vsense_low) from=33u to=34u
meas tran wake_peak max i(vsense_low) from=28u to=34u
let current_wake_ma = abs(wake_current) * 1000
let peak_ma = abs(wake_peak) * 1000
echo "current_ma = $&current_wake_ma"
echo "peak_ma = $&peak_ma"

* ringing of the limiter: current swing from 0.5 us into each short to its end
meas tran low_max max i(vsense_low) from=2.5u to=7u
meas tran low_min min i(vsense_low) from=2.5u to=7u
meas tran high_max max i(vsense_high) from=14.5u to=19u
meas tran high_min min i(vsense_high) from=14.5u to=19u
let ripple_low_ua = (low_max - low_min) * 1e6
let ripple_high_ua = (high_max - high_min) * 1e6
echo "ripple_ua = $&ripple_low_ua"
echo "ripple_ua = $&ripple_high_ua"

* recovery from each release to out within 1 mV of its final value
meas tran final_low avg v(out) from=11.5u to=12u
meas tran final_high avg v(out) from=23.5u to=24u
let error_low = abs(v(out) - final_low)
let error_high = abs(v(out) - final_high)
meas tran settled_low when error_low=1m fall=last from=7u to=12u
meas tran settled_high when error_high=1m fall=last from=19u to=24u
let recovery_low_us = (settled_low - 7.0005u) * 1e6
let recovery_high_us = (settled_high - 19.0005u) * 1e6
echo "recovery_us = $&recovery_low_us"
echo "recovery_us = $&recovery_high_us"
.endc
.end
