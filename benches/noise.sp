input noise of the unity-gain buffer at mid-supply
.include ../circuits/ocarail.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd ibias reference
xload out mid load

* code 32
vt5 trim5 0 {dvdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

vin in 0 dc {vdd/2} ac 1
rin in inp 50

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 ocarail

.control
set num_threads=1
noise v(out) vin lin 1 1meg 1meg
setplot noise1
let en_nv = inoise_spectrum * 1e9
echo "en_nv = $&en_nv"
.endc
.end
