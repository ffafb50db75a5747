* sib_divider bench: restart on the p0 edge nearest the reference, window placement over a
* swept ref-to-p0 skew (design review R1), division ratio, top speed, supply power.
*
* clk/clkb: ideal full-swing complementary clocks, 10 ps edges, clk rising (the p0-timed edge)
* at tc0 + k/fclk. ref: 250 MHz, 20 ps edges, rising at 1 ns + k*4 ns + skew. sync: high from
* t = 0 to sdur (falling while ref is high). Power is the divider's own supply (the clock
* inputs' gate charge is drawn from the clock sources, the ring's taps in the loop).

.param fclk=4e9 skew=0 sdur=2n tc0=100p
.param rb0=0 rb1=0 rb2=0 rb3=0 rb4=1

Vsup vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} {tc0-5p} 10p 10p {0.5/fclk-10p} {1/fclk})
Vclkb clkb 0 PULSE({vdd} 0 {tc0-5p} 10p 10p {0.5/fclk-10p} {1/fclk})
Vref ref 0 PULSE(0 {vdd} {1n+skew-10p} 20p 20p {2n-20p} 4n)
Vsync sync 0 PULSE(0 {vdd} 0 10p 10p {sdur} 1)
Vr0 r0 0 {vdd*rb0}
Vr1 r1 0 {vdd*rb1}
Vr2 r2 0 {vdd*rb2}
Vr3 r3 0 {vdd*rb3}
Vr4 r4 0 {vdd*rb4}

Xdut vdd 0 clk clkb r0 r1 r2 r3 r4 ref sync win div sib_divider

* loads: the wire between blocks plus one gate input (pulse generator / logic bridge)
Cwin win 0 {0.5f*wire_scale+0.3f}
Cdiv div 0 {0.5f*wire_scale+0.3f}

.options method=trap rshunt=1e10
* rshunt: 70 pA per node (below the devices' leakage) lets the operating point settle the
* dynamic nodes that the static clocks leave floating (without it the op ends in NaN)

.control
set noaskquit
* results are kept in shell variables: each tran opens a new plot and vectors do not carry over
set werr = 0
set wref = 0
set inwin = 1
set ratio16 = 0
set pwr = 0
set ok1319 = 1
set fmax = 0
set allok = 1
let tc0v = 100e-12

* ---------- part 1: N = 16 at 4 GHz, ref-to-p0 skew swept over one ring period ----------
* sync high from 0 to 2 ns: the ref edge at 1 ns + skew restarts the count (ref low before it
* is a restart hold); the windows due about 4 and 8 ns later are checked.
foreach sk -0.4375 -0.3125 -0.1875 -0.0625 0.0625 0.1875 0.3125 0.4375
  let tp = 250e-12
  let nn = 16
  let skv = $sk * tp
  alterparam skew = $&skv
  reset
  let tend = 9.4e-9 + skv
  tran 1p $&tend
  let vh = v(vdd)[0] / 2
  let tr = 1e-9 + skv
  let kst = floor((tr - tc0v) / tp + 0.5)
  let due1 = tc0v + (kst + nn) * tp
  let due2 = due1 + nn * tp
  let tref1 = 5e-9 + skv
  let tref2 = 9e-9 + skv
  let f1 = due1 - 1.5 * tp
  let f2 = due2 - 1.5 * tp
  let wr1 = -1
  let wf1 = -1
  let wr2 = -1
  let wf2 = -1
  let dr1 = -1
  let dr2 = -1
  meas tran wr1 when v(win)=$&vh rise=1 from=$&f1
  meas tran wr2 when v(win)=$&vh rise=1 from=$&f2
  meas tran dr1 when v(div)=$&vh rise=1 from=$&f1
  meas tran dr2 when v(div)=$&vh rise=1 from=$&f2
  if wr1 > 0
    meas tran wf1 when v(win)=$&vh fall=1 from=$&wr1
  end
  if wr2 > 0
    meas tran wf2 when v(win)=$&vh fall=1 from=$&wr2
  end
  if (wr1 < 0) | (wf1 < 0) | (wr2 < 0) | (wf2 < 0) | (dr1 < 0) | (dr2 < 0)
    echo "skew $sk T: window or div edge missing"
    set inwin = 0
    set werr = 1e-9
    set wref = 1e-9
    set ratio16 = 0
  else
    let c1 = (wr1 + wf1) / 2
    let c2 = (wr2 + wf2) / 2
    let e1 = abs(c1 - due1)
    let e2 = abs(c2 - due2)
    let g1 = abs(tref1 - c1)
    let g2 = abs(tref2 - c2)
    let we = $werr
    let wg = $wref
    if e1 > we
      let we = e1
    end
    if e2 > we
      let we = e2
    end
    if g1 > wg
      let wg = g1
    end
    if g2 > wg
      let wg = g2
    end
    set werr = "$&we"
    set wref = "$&wg"
    if (tref1 < wr1) | (tref1 > wf1) | (tref2 < wr2) | (tref2 > wf2)
      set inwin = 0
    end
    let rat = (dr2 - dr1) / tp
    let rok = $ratio16
    if (abs(rat - nn) > 0.25) | (rok < 0)
      set ratio16 = -1
    else
      set ratio16 = "$&rat"
    end
    let ce1 = (c1 - due1) * 1e12
    let w1 = (wf1 - wr1) * 1e12
    let rf1 = (tref1 - c1) * 1e12
    echo "skew $sk T: win centre - due edge $&ce1 ps, width $&w1 ps, ref - centre $&rf1 ps, ratio $&rat"
  end
end
* supply power over one reference period holding one window (last skew run)
let p1 = 4.8e-9 + skv
let p2 = p1 + 4e-9
meas tran iavg avg i(vsup) from=$&p1 to=$&p2
let pw = -iavg * v(vdd)[0] * 1e6
set pwr = "$&pw"

* ---------- part 2: N = 13 at 3.25 GHz and N = 19 at 4.75 GHz, one skew each ----------
foreach nsel 13 19
  if $nsel = 13
    alterparam fclk = 3.25e9
    alterparam rb0 = 1
    alterparam rb1 = 0
    alterparam rb2 = 1
    alterparam rb3 = 1
    alterparam rb4 = 0
    let tp = 1 / 3.25e9
  else
    alterparam fclk = 4.75e9
    alterparam rb0 = 1
    alterparam rb1 = 1
    alterparam rb2 = 0
    alterparam rb3 = 0
    alterparam rb4 = 1
    let tp = 1 / 4.75e9
  end
  let nn = $nsel
  let skv = 0.37 * tp
  alterparam skew = $&skv
  reset
  let tend = 9.4e-9 + skv
  tran 1p $&tend
  let vh = v(vdd)[0] / 2
  let tr = 1e-9 + skv
  let kst = floor((tr - tc0v) / tp + 0.5)
  let due1 = tc0v + (kst + nn) * tp
  let due2 = due1 + nn * tp
  let tref1 = 5e-9 + skv
  let tref2 = 9e-9 + skv
  let f1 = due1 - 1.5 * tp
  let f2 = due2 - 1.5 * tp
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
    let ce1 = (c1 - due1) * 1e12
    let ce2 = (c2 - due2) * 1e12
    echo "N = $nsel: win centre - due edge $&ce1 / $&ce2 ps, ratio $&rat"
    if (abs(rat - nn) > 0.25) | (tref1 < wr1) | (tref1 > wf1) | (tref2 < wr2) | (tref2 > wf2)
      set ok1319 = 0
    end
  end
end

* ---------- part 3: top speed, /8 and /31, restart on the ref edge at 1 ns ----------
* divides right: two div edges N periods apart after the restart (a ref edge near a clkb edge
* may restart on either neighbouring p0 edge, so the first edge is printed, not judged)
alterparam skew = 0
alterparam sdur = 2n
foreach fg 6 8 10
  let fv = $fg * 1e9
  let tp = 1 / fv
  alterparam fclk = $&fv
  foreach nsel 8 31
    if $nsel = 8
      alterparam rb0 = 0
      alterparam rb1 = 0
      alterparam rb2 = 0
      alterparam rb3 = 1
      alterparam rb4 = 0
    else
      alterparam rb0 = 1
      alterparam rb1 = 1
      alterparam rb2 = 1
      alterparam rb3 = 1
      alterparam rb4 = 1
    end
    let nn = $nsel
    reset
    let tend = 1e-9 + 2.4 * nn * tp
    tran 1p $&tend
    let vh = v(vdd)[0] / 2
    let kst = floor((1e-9 - tc0v) / tp + 0.5)
    let due1 = tc0v + (kst + nn) * tp
    let f1 = due1 - 1.5 * tp
    let d1 = -1
    let d2 = -1
    meas tran d1 when v(div)=$&vh rise=1 from=$&f1
    if d1 > 0
      let f2 = d1 + 0.5 * tp
      meas tran d2 when v(div)=$&vh rise=1 from=$&f2
    end
    if (d1 < 0) | (d2 < 0)
      set allok = 0
      echo "$fg GHz /$nsel: div edges missing"
    else
      let q1 = (d1 - due1) / tp
      let q2 = (d2 - d1) / tp
      echo "$fg GHz /$nsel: first div edge $&q1 T after the due edge, period $&q2 T"
      if abs(q2 - nn) > 0.25
        set allok = 0
      end
    end
  end
  if $allok > 0
    set fmax = $fg
  end
end

let r_err = $werr * 1e12
let r_ref = $wref * 1e12
let r_in = $inwin
let r_rat = $ratio16
if r_rat < 0
  let r_rat = 0
end
let r_13 = $ok1319
let r_fm = $fmax
let r_pw = $pwr
echo "RESULT win_centre_err_ps = $&r_err"
echo "RESULT ref_in_win = $&r_in"
echo "RESULT div_ratio = $&r_rat"
echo "RESULT ref_to_win_centre_ps = $&r_ref"
echo "RESULT ratio_13_19_ok = $&r_13"
echo "RESULT fmax_ghz = $&r_fm"
echo "RESULT power_uw = $&r_pw"
rusage time accept
echo "RESULT done = 1"
.endc
