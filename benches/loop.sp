loop gain of the buffer, broken at inn, over the input common mode
.include ../circuits/ocarail.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd ibias reference
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32

vcm cm 0 {vdd/2}
rcm cm inp 50

* loop closed at dc only
lbreak out inn 1g
vtest test 0 dc 0 ac 1
ctest test inn 1

xdut avdd 0 dvdd inp inn out ibias trim5 trim4 trim3 trim2 trim1 trim0 ocarail

.control
set num_threads=1
let vsup = @vdd[dc]
* an even count of steps of at most 0.1 V puts mid-supply on the grid
let steps = 2 * ceil((vsup - 0.3) / 0.2)
let k = 0
while k <= steps
  let vcmk = 0.15 + k * (vsup - 0.3) / steps
  alter vcm dc = $&vcmk
  ac dec 40 10 1g
  let loopgain = -v(out) / v(inn)
  let loopmag = db(loopgain)
  let loopphase = 180 * cph(loopgain) / pi
  meas ac ugb when loopmag=0 fall=1
  meas ac phase_ugb find loopphase at=ugb
  meas ac gain_low find loopmag at=10
  let ugb_mhz = ugb / 1e6
  let pm_deg = 180 + phase_ugb
  echo "cm_v = $&vcmk"
  echo "ugb_mhz = $&ugb_mhz"
  echo "pm_deg = $&pm_deg"
  echo "gain_cm_db = $&gain_low"
  if k = steps / 2
    echo "gain_db = $&gain_low"
  end
  destroy
  let k = k + 1
end
.endc
.end
