offset at trim codes 0, 32 and 63, unity gain at mid-supply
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
ven enable dvdd 0

vin in 0 {vdd/2}
rin in inp 50

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

.control
set num_threads=1
let vlogic = @vdv[dc]

* code 0
op
let offset = v(out) - v(inp)
set offset_0 = $&offset

* code 32
alter vt5 dc = $&vlogic
op
let offset = v(out) - v(inp)
set offset_32 = $&offset

* code 63
alter vt4 dc = $&vlogic
alter vt3 dc = $&vlogic
alter vt2 dc = $&vlogic
alter vt1 dc = $&vlogic
alter vt0 dc = $&vlogic
op
let offset = v(out) - v(inp)
set offset_63 = $&offset

let reach_up = ($offset_63 - $offset_32) * 1000
let reach_down = ($offset_32 - $offset_0) * 1000
echo "reach_mv = $&reach_up"
echo "reach_mv = $&reach_down"
.endc
.end
