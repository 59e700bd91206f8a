ocarail_trim block bench with a core stand-in

* header.sp is written into the run folder at build time (kit models, vdd, dvdd)
.include header.sp
.include ../circuits/ocarail_trim.spice

* supplies
vavdd avdd 0 dc {vdd} pwl(0 0 2u {vdd})
vdvdd dvdd 0 dc {dvdd} pwl(0 0 1u 0 3u {dvdd})

* core stand-in
itail avdd nbias 120u
xtail nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 nf=12 ad=34.8 as=40.6 pd=6.96 ps=28.12
vup trim_up 0 2.3
vdn trim_dn 0 2.3

* code pins
* The code is a voltage, swept in dc and held at 42 in the transient. Each pin takes its
* bit of it at the dvdd level, through 50 Ohm.
vcode code 0 dc 0 pwl(0 42 1m 42)
bpin5 p5 0 v = v(dvdd) * (floor((v(code) + 0.001) / 32) - 2 * floor((v(code) + 0.001) / 64))
bpin4 p4 0 v = v(dvdd) * (floor((v(code) + 0.001) / 16) - 2 * floor((v(code) + 0.001) / 32))
bpin3 p3 0 v = v(dvdd) * (floor((v(code) + 0.001) / 8) - 2 * floor((v(code) + 0.001) / 16))
bpin2 p2 0 v = v(dvdd) * (floor((v(code) + 0.001) / 4) - 2 * floor((v(code) + 0.001) / 8))
bpin1 p1 0 v = v(dvdd) * (floor((v(code) + 0.001) / 2) - 2 * floor((v(code) + 0.001) / 4))
bpin0 p0 0 v = v(dvdd) * (floor(v(code) + 0.001) - 2 * floor((v(code) + 0.001) / 2))
rpin5 p5 trim5 50
rpin4 p4 trim4 50
rpin3 p3 trim3 50
rpin2 p2 trim2 50
rpin1 p1 trim1 50
rpin0 p0 trim0 50

ven enable dvdd 0
vncasc ncasc 0 1.5

xdut avdd 0 dvdd nbias trim_up trim_dn trim5 trim4 trim3 trim2 trim1 trim0 enable ncasc en enb en_ab enb_ab en_out enb_out ocarail_trim

* Trapezoidal integration rings in the source currents after an edge, so gear is used.
.options method=gear

.control
set num_threads=1

* code sweep
dc vcode 0 63 1
let iup = -i(vup)
let idn = -i(vdn)
let idiff = iup - idn
let lsb = (idiff[63] - idiff[0]) / 63
let dnl = idiff[1,63] - idiff[0,62]
let dnl = dnl / lsb - 1
let inl = idiff - idiff[0] - lsb * vector(64)
let inl = inl / lsb

let value = iup[0] * 1e6
echo "i_up_code0_ua = $&value"
let value = idn[0] * 1e6
echo "i_dn_code0_ua = $&value"
let value = iup[31] * 1e6
echo "i_up_code31_ua = $&value"
let value = idn[31] * 1e6
echo "i_dn_code31_ua = $&value"
let value = iup[32] * 1e6
echo "i_up_code32_ua = $&value"
let value = idn[32] * 1e6
echo "i_dn_code32_ua = $&value"
let value = iup[63] * 1e6
echo "i_up_code63_ua = $&value"
let value = idn[63] * 1e6
echo "i_dn_code63_ua = $&value"
let value = (iup[0] + idn[0]) * 1e6
echo "i_total_code0_ua = $&value"
let value = (iup[63] + idn[63]) * 1e6
echo "i_total_code63_ua = $&value"
let value = idn[63] * 1e9
echo "leak_dn_code63_na = $&value"
let value = iup[0] * 1e9
echo "leak_up_code0_na = $&value"
let value = lsb * 1e6
echo "lsb_ua = $&value"
let value = lsb * 0.5e6
echo "unit_ua = $&value"

let code = 1
while code < 64
  let value = dnl[code - 1]
  echo "dnl_lsb_code$&code = $&value"
  let code = code + 1
end
let value = vecmax(abs(dnl))
echo "dnl_max_lsb = $&value"
let value = vecmax(abs(inl))
echo "inl_max_lsb = $&value"
let value = dnl[31]
echo "dnl_carry32_lsb = $&value"

let value = v(xdut.tail5)[63]
echo "tail5_code63_v = $&value"
let value = v(xdut.tail5)[0]
echo "tail5_code0_v = $&value"
let vdsat = @m.xdut.xsrc5.x1.x1.x1.x1.x1.xm.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo "unit_vdsat_v = $&vdsat"
let value = v(xdut.tail5)[63] - vdsat
echo "unit_saturation_margin_v = $&value"
let value = v(xdut.ngate)[63]
echo "ngate_v = $&value"
let value = v(nbias)[63]
echo "nbias_v = $&value"

* supply sensitivity at code 0
dc vavdd 3.0 3.6 0.6
let value = -i(vdn)[0] * 1e6
echo "i_total_avdd3v0_ua = $&value"
let value = -i(vdn)[1] * 1e6
echo "i_total_avdd3v6_ua = $&value"

* compliance of trim_up at code 63
alter vcode dc = 63
dc vup 0 2.4 0.01
let iupc = -i(vup)
let ratio = iupc / iupc[230]
meas dc vmin_999 when ratio = 0.999 rise = 1
meas dc vmin_99 when ratio = 0.99 rise = 1
echo "trim_up_min_v_0p1pct = $&vmin_999"
echo "trim_up_min_v_1pct = $&vmin_99"
let value = (ratio[190] - 1) * 100
echo "i_up_change_1v9_pct = $&value"

* idle current after power-up, code 42
tran 10n 20u
meas tran idvdd avg i(vdvdd) from = 15u to = 20u
meas tran iavdd avg i(vavdd) from = 15u to = 20u
meas tran iupt find i(vup) at = 20u
let value = -idvdd * 1e9
echo "i_dvdd_na = $&value"
let value = (-iavdd - 120e-6) * 1e6
echo "i_avdd_block_ua = $&value"
let value = -iupt * 1e6
echo "i_up_code42_ua = $&value"
.endc

.end
