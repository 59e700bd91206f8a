offset change of the unity-gain buffer over the input common mode
.include ../circuits/ocarail.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd ibias reference
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32

vin in 0 {vdd/2}
rin in inp 50

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 ocarail

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vstop = @vdd[dc] - 0.15
dc vin 0.15 $&vstop 0.02
let offset = v(out) - v(inp)
wrdata curve_offset_cm.txt v(inp) offset
meas dc offset_max max offset
meas dc offset_min min offset
let change_mv = (offset_max - offset_min) * 1000
echo "change_mv = $&change_mv"
.endc
.end
