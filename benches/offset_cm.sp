offset change of the unity-gain buffer over the input common mode
.include ../circuits/ocarail.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd ibias reference
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32
ven enable dvdd 0

vin in 0 pwl(0 0.15 {vdd-0.3} {vdd-0.15})
rin in inp 50

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The input ramps at 1 V/s in place of a dc sweep, whose every point would start from the
* junction guess and pay gmin stepping. The output lags by the rate over the unity-gain
* frequency, a few nV here, but a much faster ramp would read as an offset change. Steps of
* a tenth of the 20 mV grid keep the interpolated points within 0.01 uV.
let stop = @vdd[dc] - 0.3
save v(in) v(inp) v(out)
tran 20m $&stop 0 2m
linearize v(in) v(inp) v(out)

* scale named as a dc sweep's, which the datasheet expects
let v-sweep = v(in)
setscale v-sweep
let offset = v(out) - v(inp)
wrdata curve_offset_cm.txt v(inp) offset
meas tran offset_max max offset
meas tran offset_min min offset
let change_mv = (offset_max - offset_min) * 1000
echo "change_mv = $&change_mv"
.endc
.end
