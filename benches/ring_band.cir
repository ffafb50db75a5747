* sib_ring band curves: every band at the fine DAC's two ends, fed by sib_bias and sib_finedac
.param rdrv=1k

* ring, DAC and bias on vdd; the loads of the phases on their own supply vddl
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Ven ens 0 {vdd}
Ren ens en {rdrv}
Xbias vdd 0 en ibias sib_bias
Xdac vdd 0 ibias en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vring sib_finedac
Xring vdd 0 vring inj injb b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 sib_ring

* codes and injection (off) from the logic's drivers: static levels through 1 kohm
Vd0 d0s 0 0
Vd1 d1s 0 0
Vd2 d2s 0 0
Vd3 d3s 0 0
Vd4 d4s 0 0
Vd5 d5s 0 0
Vd6 d6s 0 0
Vd7 d7s 0 0
Vd8 d8s 0 0
Vd9 d9s 0 0
Rd0 d0s d0 {rdrv}
Rd1 d1s d1 {rdrv}
Rd2 d2s d2 {rdrv}
Rd3 d3s d3 {rdrv}
Rd4 d4s d4 {rdrv}
Rd5 d5s d5 {rdrv}
Rd6 d6s d6 {rdrv}
Rd7 d7s d7 {rdrv}
Rd8 d8s d8 {rdrv}
Rd9 d9s d9 {rdrv}
Vb0 b0s 0 0
Vb1 b1s 0 0
Vb2 b2s 0 0
Vb3 b3s 0 0
Rb0 b0s b0 {rdrv}
Rb1 b1s b1 {rdrv}
Rb2 b2s b2 {rdrv}
Rb3 b3s b3 {rdrv}
Vinj injs 0 0
Vinjb injbs 0 {vdd}
Rinj injs inj {rdrv}
Rinjb injbs injb {rdrv}

* the phases' loads as in sib_ilcm: buffers with the PHY's 8 fF, the detector on p0/p4
* (strobe held low) and its input dummies on the other six phases
Xob0 vddl 0 p0 ck0 tp0 sib_outbuf
Xob1 vddl 0 p1 ck1 tp1 sib_outbuf
Xob2 vddl 0 p2 ck2 tp2 sib_outbuf
Xob3 vddl 0 p3 ck3 tp3 sib_outbuf
Xob4 vddl 0 p4 ck4 tp4 sib_outbuf
Xob5 vddl 0 p5 ck5 tp5 sib_outbuf
Xob6 vddl 0 p6 ck6 tp6 sib_outbuf
Xob7 vddl 0 p7 ck7 tp7 sib_outbuf
Xpd vddl 0 strobe p0 p4 early sib_bbpd
Vstb strobes 0 0
Rstb strobes strobe {rdrv}
Ndum1 strobe p1 strobe vddl pmos_lvt nfin=2 l=21n
Ndum2 strobe p2 strobe vddl pmos_lvt nfin=2 l=21n
Ndum3 strobe p3 strobe vddl pmos_lvt nfin=2 l=21n
Ndum5 strobe p5 strobe vddl pmos_lvt nfin=2 l=21n
Ndum6 strobe p6 strobe vddl pmos_lvt nfin=2 l=21n
Ndum7 strobe p7 strobe vddl pmos_lvt nfin=2 l=21n
Cphy0 ck0 0 8f
Cphy1 ck1 0 8f
Cphy2 ck2 0 8f
Cphy3 ck3 0 8f
Cphy4 ck4 0 8f
Cphy5 ck5 0 8f
Cphy6 ck6 0 8f
Cphy7 ck7 0 8f
Cw0 p0 0 {0.5f*wire_scale}
Cw1 p1 0 {0.5f*wire_scale}
Cw2 p2 0 {0.5f*wire_scale}
Cw3 p3 0 {0.5f*wire_scale}
Cw4 p4 0 {0.5f*wire_scale}
Cw5 p5 0 {0.5f*wire_scale}
Cw6 p6 0 {0.5f*wire_scale}
Cw7 p7 0 {0.5f*wire_scale}
Cwc0 ck0 0 {0.5f*wire_scale}
Cwc1 ck1 0 {0.5f*wire_scale}
Cwc2 ck2 0 {0.5f*wire_scale}
Cwc3 ck3 0 {0.5f*wire_scale}
Cwc4 ck4 0 {0.5f*wire_scale}
Cwc5 ck5 0 {0.5f*wire_scale}
Cwc6 ck6 0 {0.5f*wire_scale}
Cwc7 ck7 0 {0.5f*wire_scale}
Cwt0 tp0 0 {0.5f*wire_scale}
Cwt1 tp1 0 {0.5f*wire_scale}
Cwt2 tp2 0 {0.5f*wire_scale}
Cwt3 tp3 0 {0.5f*wire_scale}
Cwt4 tp4 0 {0.5f*wire_scale}
Cwt5 tp5 0 {0.5f*wire_scale}
Cwt6 tp6 0 {0.5f*wire_scale}
Cwt7 tp7 0 {0.5f*wire_scale}
Cwv vring 0 {0.5f*wire_scale}
Cwi ibias 0 {0.5f*wire_scale}

* start: the ring's nodes held in a running ring's order during the first solve (no uic:
* the bias and the DAC solve their own operating point)
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0.45 v(p5)=0.45 v(p6)=0.45 v(p7)=0.45
.nodeset v(ibias)=0.4 v(xbias.gn)=0.3 v(xdac.gn)=0.3 v(xdac.vcas)=0.39 v(xdac.k)=0.63
.options method=trap rshunt=1e8

.control
let vsup = @vdd[dc]
let fband = vector(32)
let vband = vector(32)
let drift = 0
let fbest = 0
let spbest = 0
let bbest = 0
let dbest = 0
let f4 = 0
let v4 = 0
let p4w = 0
let pl4w = 0
let ibad = 0
* one transient for each end of the DAC: band 0 from the operating point, every later band
* switched in the running ring (the run paused, the band bits altered, the run resumed)
let ic = 0
while ic < 2
  let dv = ic * vsup
  alter vd0 dc = $&dv
  alter vd1 dc = $&dv
  alter vd2 dc = $&dv
  alter vd3 dc = $&dv
  alter vd4 dc = $&dv
  alter vd5 dc = $&dv
  alter vd6 dc = $&dv
  alter vd7 dc = $&dv
  alter vd8 dc = $&dv
  alter vd9 dc = $&dv
  let band = 0
  let tsw = 0
  * band 0: 1 ns from the operating point (the bias and DAC solve their own), then six
  * periods; the run pauses 6.8 periods of 1.5 GHz (d = 0) or of d = 0's band 0 (d = 1023) after
  let tset = 1.0e-9
  let np = 6
  let npw = 6.8
  let fprev = 1.5e9
  if fband[0] > 0
    let fprev = fband[0]
  end
  while band < 16
    let x0 = (band % 2) * vsup
    let x1 = (floor(band / 2) % 2) * vsup
    let x2 = (floor(band / 4) % 2) * vsup
    let x3 = (floor(band / 8) % 2) * vsup
    alter vb0 dc = $&x0
    alter vb1 dc = $&x1
    alter vb2 dc = $&x2
    alter vb3 dc = $&x3
    let t0 = tsw + tset
    let tstop = t0 + npw / fprev
    delete all
    stop when time > $&tstop
    if band = 0
      tran 2p 200n 0 2p
    else
      resume
    end
    let ta = 0
    let tm = 0
    let tb = 0
    let rm = 1 + np / 2
    let rb = 1 + np
    meas tran ta when v(p0)=v(p4) rise=1 td=$&t0
    meas tran tm when v(p0)=v(p4) rise=$&rm td=$&t0
    meas tran tb when v(p0)=v(p4) rise=$&rb td=$&t0
    let vr = 0
    let iv = 0
    let il = 0
    if (ta > 0) & (tm > ta) & (tb > tm)
      let tper = (tb - ta) / np
      let fr = 1 / tper
      let dr = abs((tb - tm) / (tm - ta) - 1) * 100
      if dr > drift
        let drift = dr
      end
      * supply currents and vring over whole periods
      meas tran vr avg v(vring) from=$&ta to=$&tb
      meas tran iv avg i(vdd) from=$&ta to=$&tb
      meas tran il avg i(vddl) from=$&ta to=$&tb
    else
      let fr = 0
      let ibad = ibad + 1
    end
    let n = ic * 16 + band
    let fband[n] = fr
    let vband[n] = vr
    if fr > 0
      let fprev = fr
    end
    * the eight differential crossings p_k - p_(k+4) rising, each against k*T/8
    if fr > 0
      let tk = vector(8)
      let tk[0] = ta
      let tx = 0
      meas tran tx when v(p1)=v(p5) rise=1 td=$&t0
      let tk[1] = tx
      let tx = 0
      meas tran tx when v(p2)=v(p6) rise=1 td=$&t0
      let tk[2] = tx
      let tx = 0
      meas tran tx when v(p3)=v(p7) rise=1 td=$&t0
      let tk[3] = tx
      let tx = 0
      meas tran tx when v(p4)=v(p0) rise=1 td=$&t0
      let tk[4] = tx
      let tx = 0
      meas tran tx when v(p5)=v(p1) rise=1 td=$&t0
      let tk[5] = tx
      let tx = 0
      meas tran tx when v(p6)=v(p2) rise=1 td=$&t0
      let tk[6] = tx
      let tx = 0
      meas tran tx when v(p7)=v(p3) rise=1 td=$&t0
      let tk[7] = tx
      let sp = 0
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
        let bbest = band
        let dbest = ic * 1023
      end
      if abs(fr - 4.0e9) < abs(f4 - 4.0e9)
        let f4 = fr
        let v4 = vr
        let p4w = -iv * vsup
        let pl4w = -il * vsup
      end
    end
    * every later band is switched in the running ring: 0.5 ns to settle (its frequency then
    * within 0.01 % of its value 1-2 ns on), two periods, the pause 3.2 periods of the
    * previous (slower) band after
    let tsw = time[length(time) - 1]
    let tset = 0.5e-9
    let np = 2
    let npw = 3.2
    let band = band + 1
  end
  destroy all
  let ic = ic + 1
end
* band curves and the figures drawn from them
let stepmax = 0
let spanmin = 1e6
let ovmin = 1e6
let band = 0
while band < 16
  let flo = fband[band] / 1e9
  let fhi = fband[band + 16] / 1e9
  echo "RESULT f_b{$&band}_lo_ghz = $&flo"
  echo "RESULT f_b{$&band}_hi_ghz = $&fhi"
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
let vlo = vband[0] * 1000
let vhi = vband[31] * 1000
let fmin = fband[0] / 1e9
let fmax = fband[31] / 1e9
let ratio_top = fband[31] / fband[15]
let spps = spbest * 1e12
let fbest = fbest / 1e9
let f4 = f4 / 1e9
let v4 = v4 * 1000
let p4w = p4w * 1000
let pl4w = pl4w * 1000
let need = 1.3 * stepmax
echo "RESULT vring_b0_lo_mv = $&vlo"
echo "RESULT vring_b15_hi_mv = $&vhi"
echo "RESULT fmin_ghz = $&fmin"
echo "RESULT fmax_ghz = $&fmax"
echo "RESULT max_step_pct = $&stepmax"
echo "RESULT dac_span_min_pct = $&spanmin"
echo "RESULT dac_span_need_pct = $&need"
echo "RESULT overlap_pct = $&ovmin"
echo "RESULT ratio_top_band = $&ratio_top"
echo "RESULT settle_drift_pct = $&drift"
echo "RESULT spacing_f_ghz = $&fbest"
echo "RESULT spacing_band = $&bbest"
echo "RESULT spacing_dac = $&dbest"
echo "RESULT spacing_sys_ps = $&spps"
echo "RESULT f_near4_ghz = $&f4"
echo "RESULT vring_mv = $&v4"
echo "RESULT power_core_mw = $&p4w"
echo "RESULT power_loads_mw = $&pl4w"
echo "RESULT failed_runs = $&ibad"
rusage time accept
echo "RESULT done = 1"
.endc
