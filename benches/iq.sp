quiescent current of the buffer at mid-supply, from an idle transient
.include ../circuits/ocarail.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd refout reference
vref refout ibias 0
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32

vin in 0 {vdd/2}
rin in inp 50

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 ocarail

.control
set num_threads=1
save i(vdd) i(vdv) i(vref) i(vmid)
tran 10n 10u
meas tran avdd_current avg i(vdd) from=8u to=10u
meas tran dvdd_current avg i(vdv) from=8u to=10u
meas tran reference_current avg i(vref) from=8u to=10u
let iq_ma = -(avdd_current + dvdd_current) * 1000
let iref_ua = reference_current * 1e6
echo "iq_ma = $&iq_ma"
echo "iref_ua = $&iref_ua"

* Above mid-supply avdd feeds the load through the output PMOS, so the load current
* (through vmid) is taken out of the supply current wherever it flows out of out.
meas tran load_current avg i(vmid) from=8u to=10u
let iq_cm_ma = (-(avdd_current + dvdd_current) - load_current * (load_current gt 0)) * 1000
let cm_v = @vin[dc]
echo "iq_cm_v = $&cm_v"
echo "iq_cm_ma = $&iq_cm_ma"
set largest = "$&iq_cm_ma"
destroy

* both ends of the common mode
let vsup = @vdd[dc]
let k = 0
while k lt 2
  let level = 0.3 + k * (vsup - 0.6)
  alter vin dc = $&level
  tran 10n 10u
  meas tran avdd_current avg i(vdd) from=8u to=10u
  meas tran dvdd_current avg i(vdv) from=8u to=10u
  meas tran load_current avg i(vmid) from=8u to=10u
  let iq_cm_ma = (-(avdd_current + dvdd_current) - load_current * (load_current gt 0)) * 1000
  echo "iq_cm_v = $&level"
  echo "iq_cm_ma = $&iq_cm_ma"
  if iq_cm_ma gt $largest
    set largest = "$&iq_cm_ma"
  end
  destroy
  let k = k + 1
end
echo "iq_cm_max_ma = $largest"
.endc
.end
