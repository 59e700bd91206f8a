entry into power-down with out near each rail
.include ../circuits/ocarail.spice
.include ../circuits/ocarail_output.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd ibias reference
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32

* enable falls at 1 us
ven enable_source 0 pwl(0 {dvdd} 1u {dvdd} 1.001u 0)
ren enable_source enable 50

vin in 0 0.3
rin in inp 50

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

* The output devices' currents are read from a copy of the output stage on the real
* stage's gate and output voltages, as in the loop bench, with its holds off.
ecopy_gp copy_gp 0 xdut.xcore.gp 0 1
ecopy_gn copy_gn 0 xdut.xcore.gn 0 1
ecopy_out copy_out 0 out 0 1
vcopy_p copy_avdd 0 {vdd}
xcopy copy_avdd 0 copy_gp copy_gn copy_out copy_avdd 0 ocarail_output

.control
set num_threads=1
let vsup = @vdd[dc]
let mid = vsup / 2
let low = 0.3
let high = vsup - 0.3
save v(out) v(enable) @m.xcopy.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcopy.xmno.msky130_fd_pr__nfet_g5v0d10v5[id]

* how far out moves beyond the span from its prior value to mid-supply
foreach input $&low $&high
  alter vin dc = $input
  tran 1n 2u
  let pmos = abs(@m.xcopy.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id])
  let nmos = abs(@m.xcopy.xmno.msky130_fd_pr__nfet_g5v0d10v5[id])
  meas tran edge when v(enable)=@vdv[dc]*0.5 fall=1
  meas tran prior avg v(out) from=0.8u to=1u
  meas tran out_max max v(out) from=1u to=2u
  meas tran out_min min v(out) from=1u to=2u
  if prior lt mid
    let beyond_prior = prior - out_min
    let beyond_mid = out_max - mid
  else
    let beyond_prior = out_max - prior
    let beyond_mid = mid - out_min
  end
  let excursion_mv = beyond_prior * 1000
  if beyond_mid gt beyond_prior
    let excursion_mv = beyond_mid * 1000
  end
  echo "excursion_mv = $&excursion_mv"

  * both output devices 200 ns after the edge
  let late = edge + 200n
  meas tran pmos_late find pmos at=$&late
  meas tran nmos_late find nmos at=$&late
  let device_ua = pmos_late * 1e6
  echo "device_ua = $&device_ua"
  let device_ua = nmos_late * 1e6
  echo "device_ua = $&device_ua"
  destroy
end
.endc
.end
