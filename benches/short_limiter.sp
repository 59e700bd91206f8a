supply currents of the current limiter while it limits a short to each rail
.include ../circuits/ocarail.spice
.include ../circuits/ocarail_limit.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd ibias reference
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32
ven enable dvdd 0

* the input drives away from the rail that out is shorted to
vin in 0 pwl(0 {vdd-0.3} 4u {vdd-0.3} 4.001u 0.3 8u 0.3)
rin in inp 50

* shorts through 1 Ohm, to avss from 1 us to 3 us and to avdd from 5 us to 7 us
.model short_switch sw vt=0.5 vh=0.1 ron=1m roff=1t
vshort_low low_on 0 pwl(0 0 1u 0 1.001u 1 3u 1 3.001u 0)
vshort_high high_on 0 pwl(0 0 5u 0 5.001u 1 7u 1 7.001u 0)
sshort_low out low_end low_on 0 short_switch
rshort_low low_end 0 1
sshort_high out high_end high_on 0 short_switch
rshort_high high_end avdd 1

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

* The limiter's supply currents are read from a copy on the real limiter's lines, supplied
* apart, whose clamps feed the copies of gp and gn. The copy needs the core's inner nets by
* name, so this bench stays apart from the short bench, which a layout fault also runs.
ecopy_nbias copy_nbias 0 ibias 0 1
ecopy_pbias copy_pbias 0 xdut.xcore.pbias 0 1
ecopy_gp copy_gp 0 xdut.xcore.gp 0 1
ecopy_gn copy_gn 0 xdut.xcore.gn 0 1
vlimit_avdd limit_avdd 0 {vdd}
vlimit_avss limit_avss 0 0
xcopy_limit limit_avdd limit_avss copy_nbias copy_pbias copy_gp copy_gn ocarail_limit

.control
set num_threads=1
save i(vlimit_avdd) i(vlimit_avss)
tran 2n 8u

* over the last microsecond of each short
let limit_avdd = -i(vlimit_avdd)
let limit_avss = i(vlimit_avss)
foreach window 2u 6u
  let window_end = $window + 1u
  meas tran limit_avdd_a avg limit_avdd from=$window to=$&window_end
  meas tran limit_avss_a avg limit_avss from=$window to=$&window_end
  let limit_avdd_ma = limit_avdd_a * 1000
  let limit_avss_ma = limit_avss_a * 1000
  echo "limit_avdd_ma = $&limit_avdd_ma"
  echo "limit_avss_ma = $&limit_avss_ma"
end
.endc
.end
