* sib_ring band curves: free-running frequency of every band at the fine DAC's two ends.
* An ideal current source from vdd feeds vring (I_base = 2.0 mA at d = 0, 2.64 mA at
* d = 1023). Injection is off (inj = 0, injb = vdd). Each phase carries the stand-in for
* its loads outside the ring: 1.5 fF of device load plus the 0.5 fF wire between blocks.
* The frequency is taken from the rising crossings of v(p0) - v(p4) over 10 periods after
* 1.5 ns of settling (2 ps steps at most, trap); the ring starts from .ic (uic).
* Spacing: the eight differential crossings p_k - p_(k+4) rising, against k*T/8, at the
* band and current nearest 4.75 GHz. Power: vdd times the mean supply current (the ring
* current plus the bit inverters) at the band and current nearest 4.0 GHz.

.param ilo=2.0m ihi=2.64m
.param cload=1.5f

Vdd vdd 0 {vdd}
Iring vdd vring dc {ilo}
Vinj inj 0 0
Vinjb injb 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0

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

* start (uic): a consistent snapshot of the running ring, p0..p3 low, p4..p7 high;
* every other node starts at 0 and settles within the 2 ns before the count
.ic v(vring)=0.55 v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0.55 v(p5)=0.55 v(p6)=0.55 v(p7)=0.55

.options method=trap
.control
let vsup = @vdd[dc]
let icur = vector(2)
let icur[0] = 2.0e-3
let icur[1] = 2.64e-3
let fband = vector(32)
let vband = vector(32)
let fbest = 0
let spbest = 0
let f4 = 0
let v4 = 0
let p4w = 0
let ibad = 0
let ic = 0
while ic < 2
  let ival = icur[ic]
  alter @iring[dc] = ival
  let band = 0
  let fprev = 2e9
  while band < 16
    let bit0 = band % 2
    let bit1 = floor(band / 2) % 2
    let bit2 = floor(band / 4) % 2
    let bit3 = floor(band / 8) % 2
    let x0 = bit0 * vsup
    let x1 = bit1 * vsup
    let x2 = bit2 * vsup
    let x3 = bit3 * vsup
    alter @vb0[dc] = x0
    alter @vb1[dc] = x1
    alter @vb2[dc] = x2
    alter @vb3[dc] = x3
    * stop after 10.8 periods of the previous (slower) band, or 6.9 ns for band 0
    let tstop = 1.5e-9 + 10.8 / fprev
    tran 2p $&tstop 0 2p uic
    let ta = 0
    let tb = 0
    meas tran ta when v(p0)=v(p4) rise=1 td=1.5n
    meas tran tb when v(p0)=v(p4) rise=11 td=1.5n
    if (ta > 0) & (tb > ta)
      let tper = (tb - ta) / 10
      let fr = 1 / tper
    else
      let fr = 0
      let ibad = ibad + 1
    end
    let vr = 0
    meas tran vr avg v(vring) from=1.5n to=$&tstop
    let iv = 0
    meas tran iv avg i(vdd) from=1.5n to=$&tstop
    let n = ic * 16 + band
    let fband[n] = fr
    if fr > 0
      let fprev = fr
    end
    let vband[n] = vr
    * the eight differential crossings p_k - p_(k+4) rising, each against k*T/8
    let sp = 0
    if fr > 0
      let tk = vector(8)
      let tx = 0
      meas tran tx when v(p0)=v(p4) rise=1 td=1.5n
      let tk[0] = tx
      let tx = 0
      meas tran tx when v(p1)=v(p5) rise=1 td=1.5n
      let tk[1] = tx
      let tx = 0
      meas tran tx when v(p2)=v(p6) rise=1 td=1.5n
      let tk[2] = tx
      let tx = 0
      meas tran tx when v(p3)=v(p7) rise=1 td=1.5n
      let tk[3] = tx
      let tx = 0
      meas tran tx when v(p4)=v(p0) rise=1 td=1.5n
      let tk[4] = tx
      let tx = 0
      meas tran tx when v(p5)=v(p1) rise=1 td=1.5n
      let tk[5] = tx
      let tx = 0
      meas tran tx when v(p6)=v(p2) rise=1 td=1.5n
      let tk[6] = tx
      let tx = 0
      meas tran tx when v(p7)=v(p3) rise=1 td=1.5n
      let tk[7] = tx
      let k = 0
      while k < 8
        let tkk = tk[k]
        let rel = tkk - ta - k * tper / 8
        let rel = rel - tper * floor(rel / tper + 0.5)
        if tkk = 0
          let rel = 1
        end
        if abs(rel) > sp
          let sp = abs(rel)
        end
        let k = k + 1
      end
      if abs(fr - 4.75e9) < abs(fbest - 4.75e9)
        let fbest = fr
        let spbest = sp
      end
      if abs(fr - 4.0e9) < abs(f4 - 4.0e9)
        let f4 = fr
        let v4 = vr
        let p4w = -iv * vsup
      end
    end
    destroy all
    let band = band + 1
  end
  let ic = ic + 1
end
* print the band curves and the figures derived from them
let fmin = fband[0]
let fmax = fband[31]
let stepmax = 0
let spanmin = 1e6
let ovmin = 1e6
let band = 0
while band < 16
  let flo = fband[band] / 1e9
  let fhi = fband[band + 16] / 1e9
  let vlo = vband[band] * 1000
  let vhi = vband[band + 16] * 1000
  echo "RESULT f_b{$&band}_lo_ghz = $&flo"
  echo "RESULT f_b{$&band}_hi_ghz = $&fhi"
  if band = 0
    echo "RESULT vring_b0_lo_mv = $&vlo"
  end
  if band = 15
    echo "RESULT vring_b15_hi_mv = $&vhi"
  end
  if flo > 0
    let span = 100 * (fhi / flo - 1)
    if span < spanmin
      let spanmin = span
    end
  end
  if band < 15
    let slo = 100 * (fband[band + 1] / fband[band] - 1)
    let shi = 100 * (fband[band + 17] / fband[band + 16] - 1)
    if slo > stepmax
      let stepmax = slo
    end
    if shi > stepmax
      let stepmax = shi
    end
    let w0 = fband[band + 16] - fband[band]
    let w1 = fband[band + 17] - fband[band + 1]
    let wmax = w0
    if w1 > w0
      let wmax = w1
    end
    let ov = 100 * (fband[band + 16] - fband[band + 1]) / wmax
    if ov < ovmin
      let ovmin = ov
    end
  end
  let band = band + 1
end
let fmin = fmin / 1e9
let fmax = fmax / 1e9
let spps = spbest * 1e12
let fbest = fbest / 1e9
let f4 = f4 / 1e9
let v4 = v4 * 1000
let p4w = p4w * 1000
let need = 1.3 * stepmax + 6
echo "RESULT fmin_ghz = $&fmin"
echo "RESULT fmax_ghz = $&fmax"
echo "RESULT max_step_pct = $&stepmax"
echo "RESULT dac_span_min_pct = $&spanmin"
echo "RESULT dac_span_need_pct = $&need"
echo "RESULT overlap_pct = $&ovmin"
echo "RESULT spacing_f_ghz = $&fbest"
echo "RESULT spacing_err_ps = $&spps"
echo "RESULT f_near4_ghz = $&f4"
echo "RESULT vring_mv = $&v4"
echo "RESULT power_mw = $&p4w"
echo "RESULT failed_runs = $&ibad"
rusage time accept
echo "RESULT done = 1"
.endc
