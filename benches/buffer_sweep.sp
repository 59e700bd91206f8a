whole buffer following a staircase over 0.15 V to vdd - 0.15 V
.include ../circuits/ocarail.spice
.include fixture.spice

vdd avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
xref avdd ibias reference
xload out mid load

xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32
ven enable dvdd 0

* steps of 0.15 V every 2 us, held at vdd - 0.15 V once there
vin in 0 pwl(0 {min(0.15, vdd-0.15)}
+ 2u {min(0.15, vdd-0.15)} 2.001u {min(0.30, vdd-0.15)}
+ 4u {min(0.30, vdd-0.15)} 4.001u {min(0.45, vdd-0.15)}
+ 6u {min(0.45, vdd-0.15)} 6.001u {min(0.60, vdd-0.15)}
+ 8u {min(0.60, vdd-0.15)} 8.001u {min(0.75, vdd-0.15)}
+ 10u {min(0.75, vdd-0.15)} 10.001u {min(0.90, vdd-0.15)}
+ 12u {min(0.90, vdd-0.15)} 12.001u {min(1.05, vdd-0.15)}
+ 14u {min(1.05, vdd-0.15)} 14.001u {min(1.20, vdd-0.15)}
+ 16u {min(1.20, vdd-0.15)} 16.001u {min(1.35, vdd-0.15)}
+ 18u {min(1.35, vdd-0.15)} 18.001u {min(1.50, vdd-0.15)}
+ 20u {min(1.50, vdd-0.15)} 20.001u {min(1.65, vdd-0.15)}
+ 22u {min(1.65, vdd-0.15)} 22.001u {min(1.80, vdd-0.15)}
+ 24u {min(1.80, vdd-0.15)} 24.001u {min(1.95, vdd-0.15)}
+ 26u {min(1.95, vdd-0.15)} 26.001u {min(2.10, vdd-0.15)}
+ 28u {min(2.10, vdd-0.15)} 28.001u {min(2.25, vdd-0.15)}
+ 30u {min(2.25, vdd-0.15)} 30.001u {min(2.40, vdd-0.15)}
+ 32u {min(2.40, vdd-0.15)} 32.001u {min(2.55, vdd-0.15)}
+ 34u {min(2.55, vdd-0.15)} 34.001u {min(2.70, vdd-0.15)}
+ 36u {min(2.70, vdd-0.15)} 36.001u {min(2.85, vdd-0.15)}
+ 38u {min(2.85, vdd-0.15)} 38.001u {min(3.00, vdd-0.15)}
+ 40u {min(3.00, vdd-0.15)} 40.001u {min(3.15, vdd-0.15)}
+ 42u {min(3.15, vdd-0.15)} 42.001u {min(3.30, vdd-0.15)}
+ 44u {min(3.30, vdd-0.15)} 44.001u {min(3.45, vdd-0.15)}
+ 46u {min(3.45, vdd-0.15)})
rin in inp 50

xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail

.control
set num_threads=1
save v(out) v(inp)
tran 5n 46u
let vsup = @vdd[dc]
let error = abs(v(out) - v(inp)) * 1000

* settled error over the last 0.5 us of each step inside the range
let k = 0
while k < 23
  let level = 0.15 + 0.15 * k
  if level < vsup - 0.15 + 1m
    let t_from = k * 2u + 1.5u
    let t_to = k * 2u + 2u
    meas tran error_step avg error from=$&t_from to=$&t_to
    echo "error_mv = $&error_step"
  end
  let k = k + 1
end
.endc
.end
