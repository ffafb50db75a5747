* sib_divider bench: the restart sequence and the window against a swept ref-to-p0 skew
.param fclk=4e9 skew=0 tc0=250p
.param vsw=0.41 tedge=40p ttap=20p
.param rb0=0 rb1=0 rb2=0 rb3=0 rb4=1

Vsup vdd 0 {vdd}
* clk, clkb: the taps of two output buffers, as in the analog top, on trapezoids of the ring's swing
* (0.41 V, 40 ps edges at tt); the taps rise early and fall late, so clk and clkb are both high for
* about 30 ps at each edge, as in the loop. p0 falls ttap (about the tap's delay) before tc0 + k/fclk.
Vp0 p0 0 PULSE({vsw} 0 {tc0-ttap-tedge/2} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vp4 p4 0 PULSE(0 {vsw} {tc0-ttap-tedge/2} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vbuf vddb 0 {vdd}
Xb0 vddb 0 p0 ck0 clk sib_outbuf
Xb4 vddb 0 p4 ck4 clkb sib_outbuf
Cck0 ck0 0 8f
Cck4 ck4 0 8f
Cwclk clk 0 {0.5f*wire_scale}
Cwclkb clkb 0 {0.5f*wire_scale}
Vref ref 0 PULSE(0 {vdd} {1n+skew-10p} 20p 20p {2n-20p} 4n)
Vsync sync 0 PWL(0 {vdd} {1n+skew+25p} {vdd} {1n+skew+35p} 0)
Vr0 r0 0 {vdd*rb0}
Vr1 r1 0 {vdd*rb1}
Vr2 r2 0 {vdd*rb2}
Vr3 r3 0 {vdd*rb3}
Vr4 r4 0 {vdd*rb4}

Xdut vdd 0 clk clkb r0 r1 r2 r3 r4 ref sync win div sib_divider

* loads: the wire between blocks plus one gate input (pulse generator / logic bridge)
Cwin win 0 {0.5f*wire_scale+0.3f}
Cdiv div 0 {0.5f*wire_scale+0.3f}

.options method=trap rshunt=1e8
* rshunt as in the analog top (100 MOhm on every node): the block is tested as it runs in the loop

.control
set noaskquit
* results are kept in shell variables: each tran opens a new plot and vectors do not carry over
set werr = 0
set wref = 0
set wmarg = 1
set inwin = 1
set clean = 1
set ratio16 = 0
set pwr = 0
set ok1319 = 1
set fmax = 0
set rslack = 1
let tc0v = 250e-12
set tc0s = "$&tc0v"

* ---------- part 1: N = 16 at 4 GHz; four skews over one ring period (two windows each), then
* a bisection between the two neighbouring skews whose restart edges differ (first window only);
* its first midpoint, -0.2 T, is the sweep's third skew: that run's restart edge halves the
* interval, so the bisection's runs start at its second midpoint (six halvings, 1.56 ps)
set xs = ( -0.4 0 -0.2 0.3 )
set xlo = -0.4
set xhi = 0
set klo = 9
set khi = 9
set kmid = 9
let it = 0
let itmax = 9
while it < itmax
  let tp = 250e-12
  let nn = 16
  let j = it + 1
  if it < 4
    set xsk = $xs[$&j]
  else
    let xm = ($xlo + $xhi) / 2
    set xsk = "$&xm"
  end
  let skv = $xsk * tp
  alterparam skew = $&skv
  reset
  if it < 4
    let tend = 10e-9 + skv
  else
    let tend = 5.8e-9 + skv
  end
  * steps of at most 2 ps, 20 a clock edge (against 1 ps: the margins within 0.7 ps)
  tran 1p $&tend 0 2p
  let vh = v(vdd)[0] / 2
  let tref1 = 5e-9 + skv
  let tref2 = 9e-9 + skv
  * the window nearest the first injection edge, and the restart edge it implies
  * release: wr's fall after the restart against the next clk edge (the counter must see it low)
  let r0 = 1e-9 + skv
  let wrel = -1
  let ckn = -1
  meas tran wrel when v(xdut.wr)=$&vh fall=1 from=$&r0
  if wrel > 0
    meas tran ckn when v(clk)=$&vh rise=1 from=$&wrel
  end
  if (wrel > 0) & (ckn > 0)
    let rs = ckn - wrel
    let rsm = $rslack
    if rs < rsm
      let rsm = rs
    end
    set rslack = "$&rsm"
    let rsp = rs * 1e12
    echo "release: wr falls $&rsp ps before the next clk edge"
  end
  let f1 = tref1 - 2 * tp
  let wr1 = -1
  let wf1 = -1
  let wra1 = -1
  let wfa1 = -1
  meas tran wr1 when v(win)=$&vh rise=1 from=$&f1
  if wr1 > 0
    meas tran wf1 when v(win)=$&vh fall=1 from=$&wr1
  end
  * the restart edge from the counter's own window wr (one period around the due edge)
  let f1r = tref1 - 1.5 * tp
  meas tran wra1 when v(xdut.wr)=$&vh rise=1 from=$&f1r
  if wra1 > 0
    meas tran wfa1 when v(xdut.wr)=$&vh fall=1 from=$&wra1
  end
  if (wr1 < 0) | (wf1 < 0) | (wra1 < 0) | (wfa1 < 0)
    echo "skew $xsk T: first window missing"
    set inwin = 0
    set wmarg = -1
  else
    let c1 = (wr1 + wf1) / 2
    let kr = floor(((wra1 + wfa1) / 2 - 1e-9) / tp + 0.5) - nn
    let due1 = 1e-9 + (kr + nn) * tp
    let m1 = tref1 - wr1
    if wf1 - tref1 < m1
      let m1 = wf1 - tref1
    end
    let wm = $wmarg
    if m1 < wm
      let wm = m1
    end
    set wmarg = "$&wm"
    if m1 <= 0
      set inwin = 0
    end
    let e1 = abs(c1 - due1)
    let g1 = abs(tref1 - c1)
    let we = $werr
    let wg = $wref
    if e1 > we
      let we = e1
    end
    if g1 > wg
      let wg = g1
    end
    set werr = "$&we"
    set wref = "$&wg"
    * no runt on win from the restart's release (at most two periods after ref) to the window due
    let q1 = 1e-9 + skv + 2.5 * tp
    let q2 = due1 - 1.5 * tp
    meas tran wmax max v(win) from=$&q1 to=$&q2
    if wmax > 0.3 * v(vdd)[0]
      set clean = 0
      echo "skew $xsk T: win high between the restart and the window due"
    end
    * bisection bookkeeping: restart edge index per skew
    if it < 4
      if (it = 0)
        set klo = "$&kr"
      end
      if (it = 1)
        set khi = "$&kr"
      end
      if (it = 2)
        set kmid = "$&kr"
      end
    else
      if kr = $klo
        set xlo = $xsk
      else
        set xhi = $xsk
      end
    end
    let ce1 = (c1 - due1) * 1e12
    let ww1 = (wf1 - wr1) * 1e12
    let rf1 = (tref1 - c1) * 1e12
    let mp = m1 * 1e12
    echo "skew $xsk T: restart edge $&kr, win centre - due edge $&ce1 ps, width $&ww1 ps, ref - centre $&rf1 ps, margin $&mp ps"
  end
  if it < 4
    * second window and div's period
    let f2 = tref2 - 2 * tp
    let wr2 = -1
    let wf2 = -1
    let dr1 = -1
    let dr2 = -1
    meas tran wr2 when v(win)=$&vh rise=1 from=$&f2
    if wr2 > 0
      meas tran wf2 when v(win)=$&vh fall=1 from=$&wr2
    end
    meas tran dr1 when v(div)=$&vh rise=1 from=$&f1
    meas tran dr2 when v(div)=$&vh rise=1 from=$&f2
    if (wr2 < 0) | (wf2 < 0) | (dr1 < 0) | (dr2 < 0)
      echo "skew $xsk T: second window or div edge missing"
      set inwin = 0
      set wmarg = -1
      set ratio16 = -1
    else
      let m2 = tref2 - wr2
      if wf2 - tref2 < m2
        let m2 = wf2 - tref2
      end
      let wm = $wmarg
      if m2 < wm
        let wm = m2
      end
      set wmarg = "$&wm"
      if m2 <= 0
        set inwin = 0
      end
      let rat = (dr2 - dr1) / tp
      let rok = $ratio16
      if (abs(rat - nn) > 0.25) | (rok < 0)
        set ratio16 = -1
      else
        set ratio16 = "$&rat"
      end
    end
  end
  if it = 1
    if $klo = $khi
      echo "skews -0.4 T and 0 T restart on the same edge: no bisection"
      let itmax = 4
    end
  end
  if (it = 3) & (itmax > 4)
    * the first halving, from the sweep's run at -0.2 T
    if $kmid = $klo
      set xlo = -0.2
    else
      if $kmid < 9
        set xhi = -0.2
      end
    end
  end
  if it = 3
    * supply power over one reference period holding one window
    let p1 = 4.8e-9 + skv
    let p2 = p1 + 4e-9
    meas tran iavg avg i(vsup) from=$&p1 to=$&p2
    let pw = -iavg * v(vdd)[0] * 1e6
    set pwr = "$&pw"
  end
  let it = it + 1
end
echo "decision point between skews $xlo T and $xhi T"

* ---------- part 2: N = 13 at 3.25 GHz and N = 19 at 4.75 GHz, the reference put on either
* side of the decision point found in part 1 (a logic delay after clkb, the same at any clock):
* N = 13 3 ps after it (the reference meets the window's opening edge), N = 19 3 ps before it
* (a late release: win must still fall before the next p0 edge at the shortest period)
let cdlo = $xlo * 250e-12 + 125e-12
let cdhi = $xhi * 250e-12 + 125e-12
set cdlo = "$&cdlo"
set cdhi = "$&cdhi"
foreach nsel 13 19
  if $nsel = 13
    alterparam fclk = 3.25e9
    alterparam rb0 = 1
    alterparam rb1 = 0
    alterparam rb2 = 1
    alterparam rb3 = 1
    alterparam rb4 = 0
    let tp = 1 / 3.25e9
    let cd = $cdhi + 3e-12
  else
    alterparam fclk = 4.75e9
    alterparam rb0 = 1
    alterparam rb1 = 1
    alterparam rb2 = 0
    alterparam rb3 = 0
    alterparam rb4 = 1
    let tp = 1 / 4.75e9
    let cd = $cdlo - 3e-12
  end
  let nn = $nsel
  let ek = 250e-12 + ceil(750e-12 / tp) * tp
  let skv = ek - tp / 2 + cd - 1e-9
  alterparam skew = $&skv
  reset
  let tend = 10e-9 + skv
  tran 1p $&tend 0 2p
  let vh = v(vdd)[0] / 2
  let tref1 = 5e-9 + skv
  let tref2 = 9e-9 + skv
  * release: wr's fall after the restart against the next clk edge (the counter must see it low)
  let r0 = 1e-9 + skv
  let wrel = -1
  let ckn = -1
  meas tran wrel when v(xdut.wr)=$&vh fall=1 from=$&r0
  if wrel > 0
    meas tran ckn when v(clk)=$&vh rise=1 from=$&wrel
  end
  if (wrel > 0) & (ckn > 0)
    let rs = ckn - wrel
    let rsm = $rslack
    if rs < rsm
      let rsm = rs
    end
    set rslack = "$&rsm"
    let rsp = rs * 1e12
    echo "release: wr falls $&rsp ps before the next clk edge"
  end
  let f1 = tref1 - 2 * tp
  let f2 = tref2 - 2 * tp
  let wr1 = -1
  let wf1 = -1
  let wr2 = -1
  let wf2 = -1
  meas tran wr1 when v(win)=$&vh rise=1 from=$&f1
  meas tran wr2 when v(win)=$&vh rise=1 from=$&f2
  if (wr1 > 0) & (wr2 > 0)
    meas tran wf1 when v(win)=$&vh fall=1 from=$&wr1
    meas tran wf2 when v(win)=$&vh fall=1 from=$&wr2
  end
  if (wr1 < 0) | (wr2 < 0) | (wf1 < 0) | (wf2 < 0)
    set ok1319 = 0
    echo "N = $nsel: window missing"
  else
    let c1 = (wr1 + wf1) / 2
    let c2 = (wr2 + wf2) / 2
    let rat = (c2 - c1) / tp
    let m1 = tref1 - wr1
    if wf1 - tref1 < m1
      let m1 = wf1 - tref1
    end
    if tref2 - wr2 < m1
      let m1 = tref2 - wr2
    end
    if wf2 - tref2 < m1
      let m1 = wf2 - tref2
    end
    let wm = $wmarg
    if m1 < wm
      let wm = m1
    end
    set wmarg = "$&wm"
    let rf1 = (tref1 - c1) * 1e12
    let rf2 = (tref2 - c2) * 1e12
    let mp = m1 * 1e12
    let skp = skv * 1e12
    echo "N = $nsel, ref 1 ns + $&skp ps: ref - win centre $&rf1 / $&rf2 ps, margin $&mp ps, window spacing $&rat T"
    if (abs(rat - nn) > 0.25) | (m1 <= 0)
      set ok1319 = 0
    end
  end
  let q1 = 1e-9 + skv + 2.5 * tp
  let q2 = tref1 - 2 * tp
  meas tran wmax max v(win) from=$&q1 to=$&q2
  if wmax > 0.3 * v(vdd)[0]
    set clean = 0
    echo "N = $nsel: win high between the restart and the window due"
  end
end

* ---------- part 3: top speed, /16 (longest ripple, the first to fail), /8 and /31, from a corner's start up in 0.5 GHz
* steps until one fails (at most four steps: 6 GHz up at tt, 7 at ff, 4.5 at ss); the restart is the ref edge at 0.3 ns, sync falling
* after it. Divides right: two div edges N periods apart after the restart. A step ends at its
* first ratio that fails.
let fst = 6e9
if v(vdd)[0] > 0.72
  let fst = 7e9
end
if v(vdd)[0] < 0.68
  let fst = 4.5e9
end
set fgo = "$&fst"
alterparam skew = -0.7n
set ist = 0
while $ist < 4
  let fv = $fgo + $ist * 0.5e9
  set fvs = "$&fv"
  let tp = 1 / fv
  alterparam fclk = $&fv
  set stepok = 1
  foreach nsel 16 8 31
    if $nsel = 16
      alterparam rb0 = 0
      alterparam rb1 = 0
      alterparam rb2 = 0
      alterparam rb3 = 0
      alterparam rb4 = 1
    end
    if $nsel = 8
      alterparam rb3 = 1
      alterparam rb4 = 0
    end
    if $nsel = 31
      alterparam rb0 = 1
      alterparam rb1 = 1
      alterparam rb2 = 1
      alterparam rb3 = 1
      alterparam rb4 = 1
    end
    let nn = $nsel
    reset
    let tend = 0.3e-9 + 2.3 * nn / $fvs
    tran 1p $&tend 0 2p
    let vh = v(vdd)[0] / 2
    let nn = $nsel
    let tp = 1 / $fvs
    let f1 = 0.3e-9 + (nn - 2) * tp
    let d1 = -1
    let d2 = -1
    meas tran d1 when v(div)=$&vh rise=1 from=$&f1
    if d1 > 0
      let f2 = d1 + 0.5 * tp
      meas tran d2 when v(div)=$&vh rise=1 from=$&f2
    end
    let tp = 1 / $fvs
    let fg = $fvs / 1e9
    if (d1 < 0) | (d2 < 0)
      set stepok = 0
      echo "$&fg GHz /$nsel: div edges missing"
    else
      let q2 = (d2 - d1) / tp
      echo "$&fg GHz /$nsel: div period $&q2 T"
      if abs(q2 - nn) > 0.25
        set stepok = 0
      end
    end
    if $stepok = 0
      break
    end
  end
  if $stepok = 0
    break
  end
  let fg = $fvs / 1e9
  set fmax = "$&fg"
  let istv = $ist + 1
  set ist = "$&istv"
end

let r_mg = $wmarg * 1e12
let r_err = $werr * 1e12
let r_ref = $wref * 1e12
let r_in = $inwin
let r_cl = $clean
let r_rat = $ratio16
if r_rat < 0
  let r_rat = 0
end
let r_13 = $ok1319
let r_fm = $fmax
let r_pw = $pwr
let r_rs = $rslack * 1e12
echo "RESULT win_margin_ps = $&r_mg"
echo "RESULT ref_in_win = $&r_in"
echo "RESULT win_clean = $&r_cl"
echo "RESULT win_centre_err_ps = $&r_err"
echo "RESULT ref_to_win_centre_ps = $&r_ref"
echo "RESULT div_ratio = $&r_rat"
echo "RESULT ratio_13_19_ok = $&r_13"
echo "RESULT fmax_ghz = $&r_fm"
echo "RESULT power_uw = $&r_pw"
echo "RESULT release_slack_ps = $&r_rs"
rusage time accept
echo "RESULT done = 1"
.endc
