* sib_ring injection response P(e): one ideal 27 ps pulse (the pulse generator's width at tt,
* 10 ps edges) into the free-running ring, band chosen near 4 GHz at this corner.
* x = t_cross - t_pulse50; P = -(phase shift 6-8 periods later); beta = P'(x_zp); P_max = max |P|.
* Runs from a uic snapshot at 2 ps steps; the pulse comes on the first crossing after 1.4 ns.

.param cload=1.5f
* tp: the pulse's start (10 ps before its 50% rising point); 1 s = no pulse
.param tp=1

Vdd vdd 0 {vdd}
Iring vdd vring dc 2.3m
Vinj inj 0 PWL(0 0 {tp} 0 {tp+10p} {vdd} {tp+27p} {vdd} {tp+37p} 0)
Vinjb injb 0 PWL(0 {vdd} {tp} {vdd} {tp+10p} 0 {tp+27p} 0 {tp+37p} {vdd})
* band bits, set in .control to the band nearest 4 GHz (alterparam: kept through reset)
.param bv0=0 bv1=0 bv2=0 bv3=0
Vb0 b0 0 {bv0*vdd}
Vb1 b1 0 {bv1*vdd}
Vb2 b2 0 {bv2*vdd}
Vb3 b3 0 {bv3*vdd}

Xring vdd 0 vring inj injb b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 sib_ring

Cl0 p0 0 {cload}
Cl1 p1 0 {cload}
Cl2 p2 0 {cload}
Cl3 p3 0 {cload}
Cl4 p4 0 {cload}
Cl5 p5 0 {cload}
Cl6 p6 0 {cload}
Cl7 p7 0 {cload}
Cw0 p0 0 {0.5f*wire_scale}
Cw1 p1 0 {0.5f*wire_scale}
Cw2 p2 0 {0.5f*wire_scale}
Cw3 p3 0 {0.5f*wire_scale}
Cw4 p4 0 {0.5f*wire_scale}
Cw5 p5 0 {0.5f*wire_scale}
Cw6 p6 0 {0.5f*wire_scale}
Cw7 p7 0 {0.5f*wire_scale}

* start (uic): a consistent snapshot of the running ring, p0..p3 low, p4..p7 high
.ic v(vring)=0.55 v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0.55 v(p5)=0.55 v(p6)=0.55 v(p7)=0.55

.options method=trap
.control
* offsets x (ps), 5 ps apart around the zero-pull point (about +35 ps)
let nx = 14
let xn = vector(nx)
let xn[0] = -100
let xn[1] = -75
let xn[2] = -50
let xn[3] = -25
let xn[4] = 0
let xn[5] = 15
let xn[6] = 25
let xn[7] = 30
let xn[8] = 35
let xn[9] = 40
let xn[10] = 45
let xn[11] = 55
let xn[12] = 75
let xn[13] = 100
let xs = xn * 1e-12
let pe = vector(nx)
let ibad = 0
* vectors that outlive the runs are made here, before the first plot
let t1 = 0
let t2 = 0
let tper = 0
let fr = 0
let tc = 0
let tw = 0
let ra = 0
let rb = 0
let rc = 0
let tref = 0
let vr = 0
let xzp = 0
let beta = 0
let pmax = 0
let found = 0
let pfall = 0
* ---- the band nearest 4 GHz at 2.3 mA: a short free run per band, by bisection (the
* frequency rises with the band): blo the highest band known under 4 GHz, bhi the lowest at
* or over it; five runs instead of sixteen, the same band
let fbv = vector(16)
let blo = -1
let bhi = 16
while bhi - blo > 1
  let band = floor((blo + bhi) / 2)
  let v0 = band - 2*floor(band/2)
  let v1 = floor(band/2) - 2*floor(band/4)
  let v2 = floor(band/4) - 2*floor(band/8)
  let v3 = floor(band/8)
  alterparam bv0 = $&v0
  alterparam bv1 = $&v1
  alterparam bv2 = $&v2
  alterparam bv3 = $&v3
  reset
  tran 2p 2.6n 0 2p uic
  let ta = 0
  let tb = 0
  meas tran ta when v(p0)=v(p4) rise=1 td=1.2n
  meas tran tb when v(p0)=v(p4) rise=3 td=1.2n
  let fb = 0
  if (ta > 0) & (tb > ta)
    let fb = 2 / (tb - ta)
  else
    let ibad = ibad + 1
  end
  let fbv[band] = fb
  if fb >= 4e9
    let bhi = band
  else
    let blo = band
  end
end
let bbest = bhi
if bhi > 15
  let bbest = blo
end
if (blo >= 0) & (bhi <= 15)
  if abs(fbv[blo] - 4e9) <= abs(fbv[bhi] - 4e9)
    let bbest = blo
  end
end
let v0 = bbest - 2*floor(bbest/2)
let v1 = floor(bbest/2) - 2*floor(bbest/4)
let v2 = floor(bbest/4) - 2*floor(bbest/8)
let v3 = floor(bbest/8)
alterparam bv0 = $&v0
alterparam bv1 = $&v1
alterparam bv2 = $&v2
alterparam bv3 = $&v3
reset
echo "RESULT band = $&bbest"
* ---- the unperturbed run
tran 1p 3.9n 0 2p uic
let t1 = 0
let t2 = 0
meas tran t1 when v(p0)=v(p4) rise=1 td=1.5n
meas tran t2 when v(p0)=v(p4) rise=5 td=1.5n
let tper = (t2 - t1) / 4
let fr = 1 / tper
let tc = 0
meas tran tc when v(p0)=v(p4) rise=1 td=1.4n
* the three reference crossings 6-8 periods after tc, counted from half a period before
let tw = tc + 5.5 * tper
let ra = 0
let rb = 0
let rc = 0
meas tran ra when v(p0)=v(p4) rise=1 td=$&tw
meas tran rb when v(p0)=v(p4) rise=2 td=$&tw
meas tran rc when v(p0)=v(p4) rise=3 td=$&tw
if (t1 = 0) | (t2 = 0) | (tc = 0) | (ra = 0) | (rb = 0) | (rc = 0)
  let ibad = ibad + 1
end
let tref = (ra + rb + rc) / 3
let vr = 0
meas tran vr avg v(vring) from=1.5n to=3.9n
* ---- one run per offset
let i = 0
while i < nx
  let tpv = tc - xs[i] - 5e-12
  alterparam tp = $&tpv
  reset
  tran 1p 3.9n 0 2p uic
  let sa = 0
  let sb = 0
  let sc = 0
  meas tran sa when v(p0)=v(p4) rise=1 td=$&tw
  meas tran sb when v(p0)=v(p4) rise=2 td=$&tw
  meas tran sc when v(p0)=v(p4) rise=3 td=$&tw
  if (sa = 0) | (sb = 0) | (sc = 0)
    let ibad = ibad + 1
  end
  let sh = (sa + sb + sc) / 3 - tref
  let pe[i] = -sh
  destroy all
  let i = i + 1
end
* ---- zero-pull point, beta, P_max
let xzp = 0
let beta = 0
let pmax = 0
let found = 0
let i = 0
while i < nx - 1
  let pa = pe[i]
  let pb = pe[i + 1]
  let xa = xs[i]
  let xb = xs[i + 1]
  if (found = 0) & (pa < 0) & (pb >= 0)
    let xzp = xa + (xb - xa) * (0 - pa) / (pb - pa)
    let beta = (pb - pa) / (xb - xa)
    let found = 1
  end
  let i = i + 1
end
if found = 0
  let ibad = ibad + 1
end
let i = 0
while i < nx
  let pa = abs(pe[i])
  if pa > pmax
    let pmax = pa
  end
  let i = i + 1
end
* ---- a pulse on the falling crossing of p0 - p4
let tpv = tc - (xzp - tper / 2) - 5e-12
alterparam tp = $&tpv
reset
tran 1p 3.9n 0 2p uic
let sa = 0
let sb = 0
let sc = 0
meas tran sa when v(p0)=v(p4) rise=1 td=$&tw
meas tran sb when v(p0)=v(p4) rise=2 td=$&tw
meas tran sc when v(p0)=v(p4) rise=3 td=$&tw
if (sa = 0) | (sb = 0) | (sc = 0)
  let ibad = ibad + 1
end
let pfall = -((sa + sb + sc) / 3 - tref)
* ---- figures
let i = 0
while i < nx
  let xv = xn[i]
  let pv = pe[i] * 1e12
  if xv < 0
    let xa = -xv
    echo "RESULT p_xm{$&xa}_ps = $&pv"
  else
    echo "RESULT p_xp{$&xv}_ps = $&pv"
  end
  let i = i + 1
end
let fr = fr / 1e9
let tper = tper * 1e12
let xzp = xzp * 1e12
let pmax = pmax * 1e12
let pfall = pfall * 1e12
let vr = vr * 1000
echo "RESULT f_free_ghz = $&fr"
echo "RESULT period_ps = $&tper"
echo "RESULT vring_mv = $&vr"
echo "RESULT zp_offset_ps = $&xzp"
echo "RESULT beta = $&beta"
echo "RESULT p_max_ps = $&pmax"
echo "RESULT p_fall_ps = $&pfall"
echo "RESULT failed_meas = $&ibad"
rusage time accept
echo "RESULT done = 1"
.endc
