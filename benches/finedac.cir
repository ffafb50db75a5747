* finedac: sib_bias + sib_finedac.  Static: ring current against the code at vring =
* 0.55 V, 0.45 V and vdd - 0.1 V (the first cut's figures, unchanged), then at the ring's own
* range: 0.42 V (its tt point; base and LSB are set there, figures _v042) and the compliance
* 0.35 -> 0.50 V (comp_*_pct: the drop over that range against the 0.42 V value; rout_d512_kohm).
* Transient: the major carry 511 -> 512 at 2 ns, then one LSB 512 -> 513 at 22 ns, into two
* stand-in ring loads, each with its own bias: (a) 500 fF and 250 ohm to ground (the first
* cut's load), (r) 1 pF, the ring's decoupling on vring, and 200 ohm.
* Step figures (suffix _a, _r) are taken on the resistor's current, the ring's current, in
* LSB (0.42 V static LSB) against the level 18-20 ns after the edge: settle01 = last time it is
* more than 0.1 LSB off, err1ns = its error 1 ns after the edge (positive: overshoot),
* wrongway = its largest excursion beyond the level before the edge, against the step.
.param tsw1 = 2n
.param tsw2 = 22n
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
* transient copies with their own bias: code 511 -> 512 (major carry) at tsw1, then
* 512 -> 513 (one LSB) at tsw2
vtl  tl 0 pwl(0 {vdd} {tsw1} {vdd} {tsw1+20p} 0)
vth  th 0 pwl(0 0 {tsw1} 0 {tsw1+20p} {vdd})
vt0  t0 0 pwl(0 {vdd} {tsw1} {vdd} {tsw1+20p} 0 {tsw2} 0 {tsw2+20p} {vdd})
xbt   vdd 0 en ibt sib_bias
xdt   vdd 0 ibt en t0 tl tl tl tl tl tl tl tl th vrt sib_finedac
vmt   vrt vload 0
rload vload 0 {250*res_scale}
cload vload 0 {500f*cap_scale}
xbr   vdd 0 en ibr sib_bias
xdr   vdd 0 ibr en t0 tl tl tl tl tl tl tl tl th vrr sib_finedac
vmr   vrr vlr 0
rlr   vlr 0 {200*res_scale}
clr   vlr 0 {1p*cap_scale}
.options method=trap rshunt=1e8
* the transient copies start near their working point: from zero, ngspice's gmin and source
* stepping fail now and then on these loops
.nodeset v(ibt)=0.4 v(ibr)=0.4 v(xbt.gn)=0.3 v(xbr.gn)=0.3
.nodeset v(xdt.vcas)=0.39 v(xdr.vcas)=0.39 v(xdt.gn)=0.3 v(xdr.gn)=0.3 v(xdt.k)=0.63 v(xdr.k)=0.63
.control
* ---- static: codes at the ring voltages ----
op
let vhi = v(vdd) - 0.1
let vddv = v(vdd)
set vhi = "$&vhi"
set vddv = "$&vddv"
set codes = ( 0 1 2 127 128 255 256 511 512 767 768 1022 1023 )
* 0.50 before 0.35: a smaller jump from one operating point to the next (ff fails 0.35 -> 0.50)
foreach vrv 0.55 0.45 $vhi 0.42 0.50 0.35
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
  if $vrv = 0.42
    set lsbv = "$&lsb"
    set m0 = $i0
    set m512 = $i512
    set m1023 = $i1023
    let r = $i0*1e3
    echo "RESULT iring_d0_ma_v042 = $&r"
    let r = $i512*1e3
    echo "RESULT iring_d512_ma_v042 = $&r"
    let r = $i1023*1e3
    echo "RESULT iring_d1023_ma_v042 = $&r"
    let r = lsb*1e9
    echo "RESULT lsb_na_v042 = $&r"
    let r = 100*lsb/$i512
    echo "RESULT lsb_pct_mid_v042 = $&r"
    let r = 100*($i1023 - $i0)/$i0
    echo "RESULT span_pct_v042 = $&r"
    echo "RESULT minstep_lsb_v042 = $&mono"
    echo "RESULT dnl_worst_lsb_v042 = $&wdnl"
  end
  if $vrv = 0.50
    set n0 = $i0
    set n512 = $i512
    set n1023 = $i1023
    echo "RESULT minstep_lsb_v050 = $&mono"
  end
  if $vrv = 0.35
    echo "RESULT minstep_lsb_v035 = $&mono"
    let r = 100*($i0 - $n0)/$m0
    echo "RESULT comp_d0_pct = $&r"
    let r = 100*($i512 - $n512)/$m512
    echo "RESULT comp_d512_pct = $&r"
    let r = 100*($i1023 - $n1023)/$m1023
    echo "RESULT comp_d1023_pct = $&r"
    let r = 1e-3*0.15/(($i512 - $n512))
    echo "RESULT rout_d512_kohm = $&r"
  end
end
* ---- transient: major carry, then one LSB, into the two stand-in loads ----
alter vr dc = 0.42
tran 1p 42n 0 2p
let rla = @rload[resistance]
let rlr = @rlr[resistance]
let io = i(vmt)
meas tran ia avg io from=1.5n to=2n
meas tran ib avg io from=20n to=22n
meas tran ic avg io from=40n to=42n
let r = (ib - ia)/$lsbv
echo "RESULT carry_step_lsb = $&r"
let r = (ic - ib)/$lsbv
echo "RESULT lsb_step_lsb = $&r"
* settling: last time the output is more than 0.5 LSB from its final value
let thr = 0.5*$lsbv
let dev1 = abs(io - ib)
let dev2 = abs(io - ic)
meas tran p1 max dev1 from=2n to=22n
meas tran p2 max dev2 from=22n to=42n
if p1 > thr
  meas tran t1 when dev1=thr cross=last from=2n to=22n
else
  let t1 = 2e-9
end
if p2 > thr
  meas tran t2 when dev2=thr cross=last from=22n to=42n
else
  let t2 = 22e-9
end
let r = (t1 - 2e-9)*1e9
echo "RESULT settle_carry_ns = $&r"
let r = (t2 - 22e-9)*1e9
echo "RESULT settle_lsb_ns = $&r"
* glitch: charge of the error against the final value; tail: error 2 ns after the edge
let e1 = io - ib
let e2 = io - ic
meas tran q1 integ e1 from=2n to=22n
meas tran q2 integ e2 from=22n to=42n
meas tran w1 find e1 at=4n
meas tran w2 find e2 at=24n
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
* carry into load a: resistor current v(vload)/rla
let is = v(vload)/rla
meas tran s0 avg is from=1.5n to=2n
meas tran s1 avg is from=20n to=22n
let ee = (is - s1)/$lsbv
let dd = abs(ee)
meas tran pk max dd from=2n to=22n
if pk > 0.1
  meas tran ts when dd=0.1 cross=last from=2n to=22n
else
  let ts = 2e-9
end
let r = (ts - 2e-9)*1e9
echo "RESULT settle01_carry_a_ns = $&r"
meas tran e1n find ee at=3n
echo "RESULT err1ns_carry_a_lsb = $&e1n"
let ww = (s0 - is)/$lsbv
meas tran wm max ww from=2n to=22n
echo "RESULT wrongway_carry_a_lsb = $&wm"
meas tran qq integ is from=2n to=22n
let r = (qq - s1*20e-9)*1e15
echo "RESULT q_carry_a_fc = $&r"
let r = (s1 - s0)/$lsbv
echo "RESULT step_carry_a_lsb = $&r"
* lsb into load a: resistor current v(vload)/rla
let is = v(vload)/rla
meas tran s0 avg is from=21.5n to=22n
meas tran s1 avg is from=40n to=42n
let ee = (is - s1)/$lsbv
let dd = abs(ee)
meas tran pk max dd from=22n to=42n
if pk > 0.1
  meas tran ts when dd=0.1 cross=last from=22n to=42n
else
  let ts = 22e-9
end
let r = (ts - 22e-9)*1e9
echo "RESULT settle01_lsb_a_ns = $&r"
meas tran e1n find ee at=23n
echo "RESULT err1ns_lsb_a_lsb = $&e1n"
let ww = (s0 - is)/$lsbv
meas tran wm max ww from=22n to=42n
echo "RESULT wrongway_lsb_a_lsb = $&wm"
meas tran qq integ is from=22n to=42n
let r = (qq - s1*20e-9)*1e15
echo "RESULT q_lsb_a_fc = $&r"
let r = (s1 - s0)/$lsbv
echo "RESULT step_lsb_a_lsb = $&r"
* carry into load r: resistor current v(vlr)/rlr
let is = v(vlr)/rlr
meas tran s0 avg is from=1.5n to=2n
meas tran s1 avg is from=20n to=22n
let ee = (is - s1)/$lsbv
let dd = abs(ee)
meas tran pk max dd from=2n to=22n
if pk > 0.1
  meas tran ts when dd=0.1 cross=last from=2n to=22n
else
  let ts = 2e-9
end
let r = (ts - 2e-9)*1e9
echo "RESULT settle01_carry_r_ns = $&r"
meas tran e1n find ee at=3n
echo "RESULT err1ns_carry_r_lsb = $&e1n"
let ww = (s0 - is)/$lsbv
meas tran wm max ww from=2n to=22n
echo "RESULT wrongway_carry_r_lsb = $&wm"
meas tran qq integ is from=2n to=22n
let r = (qq - s1*20e-9)*1e15
echo "RESULT q_carry_r_fc = $&r"
let r = (s1 - s0)/$lsbv
echo "RESULT step_carry_r_lsb = $&r"
* lsb into load r: resistor current v(vlr)/rlr
let is = v(vlr)/rlr
meas tran s0 avg is from=21.5n to=22n
meas tran s1 avg is from=40n to=42n
let ee = (is - s1)/$lsbv
let dd = abs(ee)
meas tran pk max dd from=22n to=42n
if pk > 0.1
  meas tran ts when dd=0.1 cross=last from=22n to=42n
else
  let ts = 22e-9
end
let r = (ts - 22e-9)*1e9
echo "RESULT settle01_lsb_r_ns = $&r"
meas tran e1n find ee at=23n
echo "RESULT err1ns_lsb_r_lsb = $&e1n"
let ww = (s0 - is)/$lsbv
meas tran wm max ww from=22n to=42n
echo "RESULT wrongway_lsb_r_lsb = $&wm"
meas tran qq integ is from=22n to=42n
let r = (qq - s1*20e-9)*1e15
echo "RESULT q_lsb_r_fc = $&r"
let r = (s1 - s0)/$lsbv
echo "RESULT step_lsb_r_lsb = $&r"
rusage time accept
echo "RESULT done = 1"
.endc
