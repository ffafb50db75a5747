* finedac: sib_bias + sib_finedac.  Static: ring current against the code at vring =
* 0.55 V, 0.45 V and vdd - 0.1 V (ideal source at vring).  Transient: the major carry
* 511 -> 512 -> 511 into a stand-in ring load (500 fF and 250 ohm to ground).
.param tsw1 = 2n
.param tsw2 = 32n
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
xb    vdd 0 en ibias sib_bias
* static DAC: bits from DC sources set by the .control loop
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
vd8 d8 0 0
vd9 d9 0 0
xd    vdd 0 ibias en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vring sib_finedac
vr    vring 0 0.55
* transient copy with its own bias: code 511 -> 512 (major carry) at tsw1, then
* 512 -> 513 (one LSB) at tsw2, into the stand-in ring load
xbt   vdd 0 en ibt sib_bias
vtl  tl 0 pwl(0 {vdd} {tsw1} {vdd} {tsw1+20p} 0)
vth  th 0 pwl(0 0 {tsw1} 0 {tsw1+20p} {vdd})
vt0  t0 0 pwl(0 {vdd} {tsw1} {vdd} {tsw1+20p} 0 {tsw2} 0 {tsw2+20p} {vdd})
xdt   vdd 0 ibt en t0 tl tl tl tl tl tl tl tl th vrt sib_finedac
vmt   vrt vload 0
rload vload 0 {250*res_scale}
cload vload 0 {500f*cap_scale}
.options method=trap
.control
* ---- static: codes at three ring voltages ----
op
let vhi = v(vdd) - 0.1
let vddv = v(vdd)
set vhi = "$&vhi"
set vddv = "$&vddv"
set codes = ( 0 1 2 127 128 255 256 511 512 767 768 1022 1023 )
foreach vrv 0.55 0.45 $vhi
  alter vr dc = $vrv
  foreach c $codes
    let cc = $c
    let k = 0
    while k < 10
      let bv = (floor(cc/2^k) - 2*floor(cc/2^(k+1))) * $vddv
      set kk = "$&k"
      alter vd$kk dc = $&bv
      let k = k + 1
    end
    op
    let ir = i(vr)
    set i$c = "$&ir"
  end
  let lsb = ($i1023 - $i0)/1023
  if $vrv = 0.55
    set lsbv = "$&lsb"
  end
  let dnl = vector(6)
  let dnl[0] = ($i128 - $i127)/lsb - 1
  let dnl[1] = ($i256 - $i255)/lsb - 1
  let dnl[2] = ($i512 - $i511)/lsb - 1
  let dnl[3] = ($i768 - $i767)/lsb - 1
  let dnl[4] = ($i1 - $i0)/lsb - 1
  let dnl[5] = ($i1023 - $i1022)/lsb - 1
  let wdnl = vecmax(abs(dnl))
  let mono = vecmin(dnl) + 1
  if $vrv = 0.55
    let r = $i0*1e3
    echo "RESULT iring_d0_ma = $&r"
    let r = $i1*1e3
    echo "RESULT iring_d1_ma = $&r"
    let r = $i255*1e3
    echo "RESULT iring_d255_ma = $&r"
    let r = $i256*1e3
    echo "RESULT iring_d256_ma = $&r"
    let r = $i511*1e3
    echo "RESULT iring_d511_ma = $&r"
    let r = $i512*1e3
    echo "RESULT iring_d512_ma = $&r"
    let r = $i1023*1e3
    echo "RESULT iring_d1023_ma = $&r"
    let r = lsb*1e9
    echo "RESULT lsb_na = $&r"
    let r = 100*lsb/$i512
    echo "RESULT lsb_pct_mid = $&r"
    let r = ($i1023 - $i0)*1e6
    echo "RESULT span_ua = $&r"
    let r = 100*($i1023 - $i0)/$i0
    echo "RESULT span_pct = $&r"
    let r = dnl[0]
    echo "RESULT dnl_c128_lsb = $&r"
    let r = dnl[1]
    echo "RESULT dnl_c256_lsb = $&r"
    let r = dnl[2]
    echo "RESULT dnl_c512_lsb = $&r"
    let r = dnl[3]
    echo "RESULT dnl_c768_lsb = $&r"
    echo "RESULT dnl_worst_lsb = $&wdnl"
    echo "RESULT minstep_lsb_v055 = $&mono"
    set a0 = $i0
    set a512 = $i512
    set a1023 = $i1023
  end
  if $vrv = 0.45
    set l0 = $i0
    set l512 = $i512
    set l1023 = $i1023
    echo "RESULT minstep_lsb_v045 = $&mono"
    echo "RESULT dnl_worst_lsb_v045 = $&wdnl"
  end
  if $vrv = $vhi
    echo "RESULT minstep_lsb_vhi = $&mono"
    echo "RESULT dnl_worst_lsb_vhi = $&wdnl"
    let r = 100*($l0 - $i0)/$a0
    echo "RESULT dvring_d0_pct = $&r"
    let r = 100*($l512 - $i512)/$a512
    echo "RESULT dvring_d512_pct = $&r"
    let r = 100*($l1023 - $i1023)/$a1023
    echo "RESULT dvring_d1023_pct = $&r"
  end
end
* ---- transient: major carry, then one LSB, into the stand-in load ----
alter vr dc = 0.55
tran 1p 62n 0 2p
let io = i(vmt)
meas tran ia avg io from=1.5n to=2n
meas tran ib avg io from=31n to=32n
meas tran ic avg io from=61n to=62n
let r = (ib - ia)/$lsbv
echo "RESULT carry_step_lsb = $&r"
let r = (ic - ib)/$lsbv
echo "RESULT lsb_step_lsb = $&r"
* settling: last time the output is more than 0.5 LSB from its final value
let thr = 0.5*$lsbv
let dev1 = abs(io - ib)
let dev2 = abs(io - ic)
meas tran p1 max dev1 from=2n to=32n
meas tran p2 max dev2 from=32n to=62n
if p1 > thr
  meas tran t1 when dev1=thr cross=last from=2n to=32n
else
  let t1 = 2e-9
end
if p2 > thr
  meas tran t2 when dev2=thr cross=last from=32n to=62n
else
  let t2 = 32e-9
end
let r = (t1 - 2e-9)*1e9
echo "RESULT settle_carry_ns = $&r"
let r = (t2 - 32e-9)*1e9
echo "RESULT settle_lsb_ns = $&r"
* glitch: charge of the error against the final value; tail: error 2 ns after the edge
let e1 = io - ib
let e2 = io - ic
meas tran q1 integ e1 from=2n to=32n
meas tran q2 integ e2 from=32n to=62n
meas tran w1 find e1 at=4n
meas tran w2 find e2 at=34n
let r = q1*1e15
echo "RESULT glitch_carry_fc = $&r"
let r = q2*1e15
echo "RESULT glitch_lsb_fc = $&r"
let r = p1*1e6
echo "RESULT glitch_peak_carry_ua = $&r"
let r = p2*1e6
echo "RESULT glitch_peak_lsb_ua = $&r"
let r = w1/$lsbv
echo "RESULT tail_carry_2ns_lsb = $&r"
let r = w2/$lsbv
echo "RESULT tail_lsb_2ns_lsb = $&r"
rusage time accept
echo "RESULT done = 1"
.endc
