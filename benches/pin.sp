out driven by another source in power-down, 1 ns and 10 ns edges through 50 Ohm
.include ../circuits/ocarail.spice
.include ../circuits/ocarail_output.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd ibias reference
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32
ven enable 0 0

vin in 0 {vdd/2}
rin in inp 50

* 0 V to avdd and back, once with 1 ns edges and once with 10 ns edges, each level held for
* 200 ns, some hundred times the pin's time constant
vdrive drive 0 pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0 500n 0 510n {vdd} 700n {vdd} 710n 0 900n 0)
rdrive drive out 50

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

* the output devices' currents from a copy of the output stage, as in the entry bench
ecopy_gp copy_gp 0 xdut.xcore.gp 0 1
ecopy_gn copy_gn 0 xdut.xcore.gn 0 1
ecopy_out copy_out 0 out 0 1
vcopy_p copy_avdd 0 {vdd}
xcopy copy_avdd 0 copy_gp copy_gn copy_out copy_avdd 0 ocarail_output

.control
set num_threads=1
save v(out) @m.xcopy.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcopy.xmno.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.1n 900n
let pmos = abs(@m.xcopy.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id])
let nmos = abs(@m.xcopy.xmno.msky130_fd_pr__nfet_g5v0d10v5[id])

* peak through each device, for the 1 ns edges and for the 10 ns edges
meas tran pmos_fast max pmos from=90n to=500n
meas tran nmos_fast max nmos from=90n to=500n
meas tran pmos_slow max pmos from=500n to=900n
meas tran nmos_slow max nmos from=500n to=900n
let peak_ua = pmos_fast * 1e6
echo "peak_ua = $&peak_ua"
let peak_ua = nmos_fast * 1e6
echo "peak_ua = $&peak_ua"
let peak_ua = pmos_slow * 1e6
echo "peak_ua = $&peak_ua"
let peak_ua = nmos_slow * 1e6
echo "peak_ua = $&peak_ua"
.endc
.end
