input noise of the unity-gain buffer at mid-supply
.include ../circuits/ocarail.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd ibias reference
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32
ven enable dvdd 0

vin in 0 dc {vdd/2} ac 1
rin in inp 50

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

* the operating point never converges by Newton alone, so it goes straight to gmin stepping
.option noopiter

.control
set num_threads=1
noise v(out) vin lin 1 1meg 1meg
setplot noise1
let en_nv = inoise_spectrum * 1e9
echo "en_nv = $&en_nv"

* spectrum for the datasheet, run after the figure above so that it cannot move it
set wr_singlescale
set wr_vecnames
destroy all
noise v(out) vin dec 10 1k 100meg
setplot noise1
wrdata curve_noise.txt inoise_spectrum
.endc
.end
