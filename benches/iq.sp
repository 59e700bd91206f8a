quiescent current of the buffer at mid-supply, from an idle transient
.include ../circuits/ocarail.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd refout reference
vref refout ibias 0
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32
ven enable dvdd 0

vin in 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})
rin in inp 50

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

.control
set num_threads=1
save i(vdd) i(vdv) i(vref)
tran 10n 10u
meas tran avdd_current avg i(vdd) from=8u to=10u
meas tran dvdd_current avg i(vdv) from=8u to=10u
meas tran reference_current avg i(vref) from=8u to=10u
let iq_ma = -(avdd_current + dvdd_current) * 1000
let iref_ua = reference_current * 1e6
echo "iq_ma = $&iq_ma"
echo "iref_ua = $&iref_ua"

* quiescent current over the common mode, with the load resistor lifted
* The input ramps slowly over the whole common-mode range, so the ramp adds well
* under 1 uA through the load capacitor.
alter @r.xload.rload[resistance] = 1e12
let vsup = @vdd[dc]
let low = 0.15
let high = vsup - 0.15
alter @vin[pwl] = [ 0 $&low 10u $&low 70u $&high ]
tran 20n 70u
let supply = -(i(vdd) + i(vdv))
meas tran iq_cm_peak max supply from=10u to=70u
let iq_cm_max_ma = iq_cm_peak * 1000
echo "iq_cm_max_ma = $&iq_cm_max_ma"
.endc
.end
