ocarail_trim level shifter crossing at sf with dvdd 1.62 V and avdd 3.6 V

* header.sp is written into the run folder at build time (kit models, vdd, dvdd)
.include header.sp
.include ../circuits/ocarail_trim.spice

* order 0 ramps avdd first, order 1 ramps dvdd first
.param order = 0
.param code = 42
.param tavdd = {1u + 5u * order}
.param tdvdd = {6u - 5u * order}
.param b5 = {floor(code / 32) - 2 * floor(code / 64)}
.param b4 = {floor(code / 16) - 2 * floor(code / 32)}
.param b3 = {floor(code / 8) - 2 * floor(code / 16)}
.param b2 = {floor(code / 4) - 2 * floor(code / 8)}
.param b1 = {floor(code / 2) - 2 * floor(code / 4)}
.param b0 = {code - 2 * floor(code / 2)}

* supplies, 3 us ramps
vavdd avdd 0 pwl(0 0 {tavdd} 0 {tavdd + 3u} {vdd})
vdvdd dvdd 0 pwl(0 0 {tdvdd} 0 {tdvdd + 3u} {dvdd})

* core stand-in
* The tail current follows avdd so that nothing is forced into the block while avdd is down.
btail avdd nbias i = 120u * max(v(avdd), 0) / {vdd}
xtail nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 nf=12 ad=34.8 as=40.6 pd=6.96 ps=28.12
vup trim_up 0 2.3
vdn trim_dn 0 2.3
bncasc ncasc 0 v = 1.5 * max(v(avdd), 0) / {vdd}

* code pins
* Pins follow dvdd, so they are low while dvdd is down. At 20 us every pin flips to the
* complement with both supplies up, which makes each latch overturn a held state.
vflip flip 0 pwl(0 0 20u 0 20.001u 1)
bpin5 p5 0 v = v(dvdd) * ({b5} + v(flip) * (1 - 2 * {b5}))
bpin4 p4 0 v = v(dvdd) * ({b4} + v(flip) * (1 - 2 * {b4}))
bpin3 p3 0 v = v(dvdd) * ({b3} + v(flip) * (1 - 2 * {b3}))
bpin2 p2 0 v = v(dvdd) * ({b2} + v(flip) * (1 - 2 * {b2}))
bpin1 p1 0 v = v(dvdd) * ({b1} + v(flip) * (1 - 2 * {b1}))
bpin0 p0 0 v = v(dvdd) * ({b0} + v(flip) * (1 - 2 * {b0}))
rpin5 p5 trim5 50
rpin4 p4 trim4 50
rpin3 p3 trim3 50
rpin2 p2 trim2 50
rpin1 p1 trim1 50
rpin0 p0 trim0 50

* enable follows dvdd, so the enable stage sees dvdd absent while avdd is up in order 0
ren dvdd enable 50

xdut avdd 0 dvdd nbias trim_up trim_dn trim5 trim4 trim3 trim2 trim1 trim0 enable ncasc en enb en_ab enb_ab en_out enb_out ocarail_trim

* Trapezoidal integration rings in the source currents for tens of microseconds after the
* flip and misreads the code, so gear is used.
.options method=gear

.control
set num_threads=1
set misses = 0

* both supply orders, both codes
foreach order 0 1
  if $order = 0
    set oname = avdd_first
  else
    set oname = dvdd_first
  end
  foreach code 42 21
    alterparam order = $order
    alterparam code = $code
    reset
    tran 5n 30u
    foreach phase 1 2
      if $phase = 1
        let tcheck = 18u
        let expected = $code
        set pname = powerup
      else
        let tcheck = 29.9u
        let expected = 63 - $code
        set pname = flip
      end
      meas tran vsupply find v(avdd) at = $&tcheck
      foreach line en en_ab en_out
        meas tran vline find v($line) at = $&tcheck
        let ok = vline gt 0.8 * vsupply
        echo "enable_{$line}_{$oname}_{$pname}_{$code} = $&ok"
        let count = $misses + 1 - ok
        set misses = "$&count"
      end
      meas tran iup find i(vup) at = $&tcheck
      meas tran idn find i(vdn) at = $&tcheck
      let read = floor(63 * iup / (iup + idn) + 0.5)
      echo "code_read_{$oname}_{$pname}_{$code} = $&read"
      let k = 0
      while k < 6
        meas tran vhigh find v(xdut.up$&k) at = $&tcheck
        meas tran vlow find v(xdut.dn$&k) at = $&tcheck
        let drive = vhigh - vlow
        let bit = floor(expected / 2^k) - 2 * floor(expected / 2^(k + 1))
        let ok = (bit gt 0.5) * (drive gt 0.8 * vsupply) + (bit lt 0.5) * (drive lt -0.8 * vsupply)
        echo "lands_{$oname}_{$pname}_{$code}_bit$&k = $&ok"
        let count = $misses + 1 - ok
        set misses = "$&count"
        let k = k + 1
      end
    end
    if $order = 0
      foreach line en en_ab en_out
        meas tran vline find v($line) at = 5.5u
        let ok = vline lt 0.2 * vsupply
        echo "enable_rest_{$line}_{$code} = $&ok"
        let count = $misses + 1 - ok
        set misses = "$&count"
      end
    end
    let half = 0.5 * vsupply
    meas tran flip_s trig v(flip) val = 0.5 rise = 1 targ v(xdut.up0) val = $&half cross = 1 td = 20u
    let value = flip_s * 1e9
    echo "flip_delay_{$oname}_{$code}_ns = $&value"
  end
end
echo "misses = $misses"

* dvdd margin
* Lower dvdd step by step, avdd first and then the flip, and report the lowest dvdd down to
* which every bit lands in both phases.
set dvdd_min = none
set still = 1
foreach level 1.62 1.5 1.4 1.3 1.2 1.1 1.0 0.9 0.8 0.7 0.6 0.5
  alterparam order = 0
  alterparam code = 42
  alterparam dvdd = $level
  reset
  tran 5n 30u
  let good = 1
  foreach phase 1 2
    if $phase = 1
      let tcheck = 18u
      let expected = 42
    else
      let tcheck = 29.9u
      let expected = 21
    end
    meas tran vsupply find v(avdd) at = $&tcheck
    let k = 0
    while k < 6
      meas tran vhigh find v(xdut.up$&k) at = $&tcheck
      meas tran vlow find v(xdut.dn$&k) at = $&tcheck
      let drive = vhigh - vlow
      let bit = floor(expected / 2^k) - 2 * floor(expected / 2^(k + 1))
      let ok = (bit gt 0.5) * (drive gt 0.8 * vsupply) + (bit lt 0.5) * (drive lt -0.8 * vsupply)
      let good = good * ok
      let k = k + 1
    end
  end
  echo "lands_all_dvdd_$level = $&good"
  let both = $still * good
  set still = "$&both"
  if $still = 1
    set dvdd_min = $level
  end
end
echo "dvdd_min_v = $dvdd_min"
.endc

.end
