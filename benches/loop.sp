loop gain of the buffer, broken at inn, over the input common mode
.include ../circuits/ocarail.spice
.include ../circuits/ocarail_trim.spice
.include ../circuits/ocarail_output.spice
.include ../circuits/ocarail_limit.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd ibias reference
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32
ven enable dvdd 0

vcm cm 0 {vdd/2}
rcm cm inp 50

* loop closed at dc only
lbreak out inn 1g
vtest test 0 dc 0 ac 1
ctest test inn 1

xdut avdd 0 dvdd inp inn out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

* The output devices' currents are read from a copy of the output stage on the real stage's
* gate and output voltages. It loads nothing and needs no device name, so it also serves an
* extracted core, where the devices are renumbered.
ecopy_gp copy_gp 0 xdut.xcore.gp 0 1
ecopy_gn copy_gn 0 xdut.xcore.gn 0 1
ecopy_out copy_out 0 out 0 1
vcopy_p copy_avdd 0 {vdd}
vcopy_n copy_avss 0 0
xcopy copy_avdd copy_avss copy_gp copy_gn copy_out copy_avdd copy_avss ocarail_output

* a copy of the current limiter on the same lines, supplied apart, whose clamps feed
* their currents to gp and gn through vlimit_p and vlimit_n
ecopy_pbias copy_pbias 0 xdut.xcore.pbias 0 1
vlimit_supply limit_avdd 0 {vdd}
vlimit_p copy_gp limit_gp 0
vlimit_n copy_gn limit_gn 0
xcopy_limit limit_avdd 0 ibias copy_pbias limit_gp limit_gn ocarail_limit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vsup = @vdd[dc]

* handover window around the current switch's reference
op
let vswitch_v = v(xdut.xcore.vswitch)
echo "vswitch_v = $&vswitch_v"
set vswitch = "$&vswitch_v"
destroy

* coarse steps of at most 0.1 V, an even count so that mid-supply is on the grid,
* split in five over the handover window, and the two ends of the gain span added
let steps = 2 * ceil((vsup - 0.3) / 0.2)
let coarse = (vsup - 0.3) / steps
let fine = coarse / 5
let first_fine = floor(($vswitch - 0.3 - 0.15) / fine)
let last_fine = ceil(($vswitch + 0.3 - 0.15) / fine)
let span_low = 0.3
let span_high = vsup - 0.3
let last = vsup - 0.15
let tolerance = 1e-6

let vcmk = 0.15
while vcmk le last + tolerance
  alter vcm dc = $&vcmk

  * output stage currents with the load
  op
  let iout_p_ua = -i(vcopy_p) * 1e6
  let iout_n_ua = i(vcopy_n) * 1e6
  let iout_q_ua = iout_p_ua
  if iout_n_ua lt iout_p_ua
    let iout_q_ua = iout_n_ua
  end
  echo "iout_p_ua = $&iout_p_ua"
  echo "iout_n_ua = $&iout_n_ua"
  echo "iout_q_ua = $&iout_q_ua"
  if abs(vcmk - vsup / 2) lt tolerance
    let limit_p_ua = abs(i(vlimit_p)) * 1e6
    let limit_n_ua = abs(i(vlimit_n)) * 1e6
    echo "limit_ua = $&limit_p_ua"
    echo "limit_ua = $&limit_n_ua"
  end
  destroy

  ac dec 40 10 10g
  let loopgain = -v(out) / v(inn)
  let loopmag = db(loopgain)
  let loopphase = 180 * cph(loopgain) / pi
  meas ac ugb when loopmag=0 fall=1
  meas ac phase_ugb find loopphase at=ugb
  meas ac gain_low find loopmag at=10
  let ugb_mhz = ugb / 1e6
  let pm_deg = 180 + phase_ugb

  * gain margin, where the phase reaches -180 deg below the top of the sweep
  let phase_cross = -1
  meas ac phase_cross when loopphase=-180 cross=1
  echo "cm_v = $&vcmk"
  echo "ugb_mhz = $&ugb_mhz"
  echo "pm_deg = $&pm_deg"
  if phase_cross gt 0
    meas ac gain_cross find loopmag at=phase_cross
    let gm_db = -gain_cross
    let phase_cross_mhz = phase_cross / 1e6
    echo "phase_cross_mhz = $&phase_cross_mhz"
    echo "gm_db = $&gm_db"
  end
  echo "gain_cm_db = $&gain_low"
  if abs(vcmk - vsup / 2) lt tolerance
    echo "gain_db = $&gain_low"
    wrdata curve_loop.txt loopmag loopphase
  end
  if vcmk ge span_low - tolerance & vcmk le span_high + tolerance
    echo "gain_span_db = $&gain_low"
  end
  destroy

  * next grid point
  let index = floor((vcmk - 0.15) / fine + tolerance) + 1
  if index lt first_fine
    let index = 5 * ceil(index / 5)
    if index gt first_fine
      let index = first_fine
    end
  end
  if index gt last_fine
    let index = 5 * ceil(index / 5)
  end
  let next = 0.15 + index * fine
  if vcmk lt span_low - tolerance & next gt span_low + tolerance
    let next = span_low
  end
  if vcmk lt span_high - tolerance & next gt span_high + tolerance
    let next = span_high
  end
  let vcmk = next
end
.endc
.end
