whole buffer from power-up through a staircase of input steps
.include ../circuits/ocarail.spice
.include fixture.spice

.param ramp=2u
vdd avdd 0 pwl(0 0 {ramp} {vdd})
vdv dvdd 0 pwl(0 0 {ramp} {dvdd})
vmid mid 0 pwl(0 0 {ramp} {vdd/2})
xref avdd ibias reference
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32
ven enable dvdd 0

* mid-supply, 0.3 V, mid-supply, vdd - 0.3 V, mid-supply
vin in 0 pwl(0 0 {ramp} {vdd/2}
+ 20u {vdd/2} 20.001u 0.3
+ 30u 0.3 30.001u {vdd/2}
+ 40u {vdd/2} 40.001u {vdd-0.3}
+ 50u {vdd-0.3} 50.001u {vdd/2} 60u {vdd/2})
rin in inp 50

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

.control
set num_threads=1
save v(avdd) v(out) v(inp)
tran 5n 60u uic
let vsup = @vdd[pwl][3]
let error = abs(v(out) - v(inp)) * 1000

* start-up from the supply at 90 %
meas tran supply_up when v(avdd)=$&vsup*0.9 rise=1
meas tran final_start avg v(out) from=19.5u to=20u
let startup_error = abs(v(out) - final_start)
meas tran settled when startup_error=1m fall=last from=0 to=20u
let startup_us = (settled - supply_up) * 1e6
echo "startup_us = $&startup_us"

* settled error at the end of each plateau
meas tran error_1 avg error from=19.5u to=20u
meas tran error_2 avg error from=29.5u to=30u
meas tran error_3 avg error from=39.5u to=40u
meas tran error_4 avg error from=49.5u to=50u
meas tran error_5 avg error from=59.5u to=60u
echo "error_mv = $&error_1"
echo "error_mv = $&error_2"
echo "error_mv = $&error_3"
echo "error_mv = $&error_4"
echo "error_mv = $&error_5"
.endc
.end
