settling of a 0.3 V to 2.7 V step and back, unity gain
.include ../circuits/ocarail.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd ibias reference
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32
ven enable dvdd 0

vin in 0 pwl(0 0.3 0.5u 0.3 0.501u 2.7 3u 2.7 3.001u 0.3 5.5u 0.3)
rin in inp 50

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inp)
tran 0.2n 5.5u
wrdata curve_settle.txt v(inp) v(out)

* final values at the end of each plateau
meas tran final_high avg v(out) from=2.9u to=3.0u
meas tran final_low avg v(out) from=5.4u to=5.5u
let error_high = abs(v(out) - final_high)
let error_low = abs(v(out) - final_low)
meas tran last_high when error_high=1m fall=last from=0.5u to=3.0u
meas tran last_low when error_low=1m fall=last from=3.0u to=5.5u
let settle_rise = (last_high - 0.5005u) * 1e9
let settle_fall = (last_low - 3.0005u) * 1e9
echo "settle_ns = $&settle_rise"
echo "settle_ns = $&settle_fall"

* slew between 20 % and 80 % of each edge, from the plateaus around it
meas tran start_low avg v(out) from=0.4u to=0.5u
let rise_20 = start_low + 0.2 * (final_high - start_low)
let rise_80 = start_low + 0.8 * (final_high - start_low)
let fall_80 = final_low + 0.8 * (final_high - final_low)
let fall_20 = final_low + 0.2 * (final_high - final_low)
meas tran time_rise_20 when v(out)=$&rise_20 rise=1 from=0.5u to=3.0u
meas tran time_rise_80 when v(out)=$&rise_80 rise=1 from=0.5u to=3.0u
meas tran time_fall_80 when v(out)=$&fall_80 fall=1 from=3.0u to=5.5u
meas tran time_fall_20 when v(out)=$&fall_20 fall=1 from=3.0u to=5.5u
let slew_rise_vus = (rise_80 - rise_20) / (time_rise_80 - time_rise_20) / 1e6
let slew_fall_vus = (fall_80 - fall_20) / (time_fall_20 - time_fall_80) / 1e6
echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"
.endc
.end
