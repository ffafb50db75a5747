* bbpd - sib_bbpd decisions against the timing of the ring's p0 rising crossing.
* inp = p0, inn = p4: complementary 4 GHz trapezoids 0..vring with 60 ps edges (vring 0.55 V;
* 0.5 V at ss); p0 rises through vring/2 at 50 ps + m*250 ps. strobe: 15 ps edges, 2 ns high.
* D = t(strobe at vdd/2) - t(p0 rising crossing): D > 0 means p0 rose before the strobe, and the
* ideal detector then says early = 1.
* Each point is one short run (tran, 2 ps steps at most) with two strobes 4 ns apart (250 MHz): a
* priming decision of the opposite sign to the one expected (strobe at D = +40 ps -> 1, or -60 ps ->
* 0, both far from the flip point), then the test strobe at D. early is read 3.9 ns after the test
* crossing, just before the next strobe would come, so it must have held; any memory of the
* previous decision shows as hysteresis.
*   B (first). Two bisections of the flip point over -40 .. +10 ps, one primed with 0 and one with 1,
*      9 steps each (0.1 ps): offset_ps = their mean, the D where the decision flips (the detector's
*      aperture lies that far from the strobe edge); hysteresis_ps = their difference.
*   A. D = -20 -10 -5 -2 -1 -0.5 0 0.5 1 2 5 10 20 ps from the strobe edge, as specified: dec_<D>,
*      wrong_decisions (|D| >= 1 ps decided against the sign of D), clk_q_ps_large (worst of
*      D = +-20 ps, strobe and early at vdd/2), clk_q_ps_pm1 (worst of D = +-1 ps).
*   C. The same 13 points about the flip point, D = offset_ps + d: wrong_decisions_rel (|d| >= 1 ps
*      decided against the sign of d), clk_q_ps_small (worst of d = +-1 ps), clk_q_ps_max (all of C).
*   The priming decision of A and C is the opposite of the one expected from offset_ps, so early
*   moves at every right decision and clk->q is measured there (-1 where early did not move).
* Also: undecided (reads not within 10% of a rail), prime_fails (primes that did not give their
* value), power_uw (vdd power over the first run of A: a decision flipping every strobe, 250 MHz).
.param vring = {vdd < 0.68 ? 0.50 : 0.55}
vdd vdd 0 {vdd}
vinp inp 0 PULSE(0 {vring} 20p 60p 60p 65p 250p)
vinn inn 0 PULSE({vring} 0 20p 60p 60p 65p 250p)
* priming and test strobes (unit pulses, scaled to vdd)
vs1 s1 0 PULSE(0 1 0.59n 15p 15p 1.985n 100n)
vs2 s2 0 PULSE(0 1 4.55n 15p 15p 1.985n 100n)
Estb strobe 0 VOL='vdd*(V(s1)+V(s2))'
X1 vdd 0 strobe inp inn early sib_bbpd
Cearly early 0 {0.5f*wire_scale}

.options method=trap

.control
let vdd = 0
let vh = 0
compose da values (-20) 20 (-10) 10 (-5) 5 (-2) 2 (-1) 1 (-0.5) 0.5 0
let na = length(da)
let nb = 18
let nj = na + nb + na
let dj = vector(nj)*0
let decj = vector(nj)*0
let cqj = vector(nj)*0 - 1
let undecided = 0
let prime_fails = 0
let power_uw = 0
let lo0 = -40
let hi0 = 10
let lo1 = -40
let hi1 = 10
let offset_ps = 0
let j = 0
while j lt nj
* the point D (ps) and the priming decision pv: bisections first (jobs 0 .. nb-1), then A, then C
  if j lt nb
    if (j % 2) eq 0
      let d = (lo0 + hi0)/2
    else
      let d = (lo1 + hi1)/2
    end
    let pv = (j % 2)
  else
    if j eq nb
      let offset_ps = (lo0 + hi0 + lo1 + hi1)/4
    end
    if j lt nb + na
      let d = da[j - nb]
    else
      let d = offset_ps + da[j - nb - na]
    end
    let pv = (d le offset_ps)
  end
  if pv gt 0.5
    let tp = 0.55n + 40p
  else
    let tp = 0.55n - 60p
  end
* ts: the test strobe at vdd/2; a PULSE edge of 15 ps reaches half way 7.5 ps after its delay
  let ts = 4.55n + d*1p
  let tp0 = tp - 7.5p
  let ts0 = ts - 7.5p
  alter @vs1[pulse] = [ 0 1 $&tp0 15p 15p 1.985n 100n ]
  alter @vs2[pulse] = [ 0 1 $&ts0 15p 15p 1.985n 100n ]
  tran 2p 8.5n 0 2p
  let vdd = v(vdd)[0]
  let vh = vdd/2
  meas tran ep find v(early) at=4.4n
  meas tran ev find v(early) at=8.45n
  if (ep gt vh) ne (pv gt 0.5)
    let prime_fails = prime_fails + 1
  end
  if ((ev gt 0.1*vdd) and (ev lt 0.9*vdd)) or ((ep gt 0.1*vdd) and (ep lt 0.9*vdd))
    let undecided = undecided + 1
  end
  let dj[j] = d
  let decj[j] = ev gt vh
  if (ev gt vh) ne (ep gt vh)
    let tq = 0
    meas tran tq when v(early)=$&vh cross=1 td=$&ts
    if (tq gt ts) and (tq lt ts + 3.8n)
      let cqj[j] = (tq - ts)*1e12
    end
  end
  if j eq nb
    meas tran iavg avg i(vdd) from=0.5n to=8.5n
    let power_uw = -iavg*vdd*1e6
  end
  if j lt nb
    if (j % 2) eq 0
      if ev gt vh
        let hi0 = d
      else
        let lo0 = d
      end
    else
      if ev gt vh
        let hi1 = d
      else
        let lo1 = d
      end
    end
  end
  destroy all
  let j = j + 1
end
let hysteresis_ps = (lo0 + hi0)/2 - (lo1 + hi1)/2
let wrong_decisions = 0
let wrong_decisions_rel = 0
let clk_q_ps_max = 0
let k = 0
while k lt na
  if abs(da[k]) ge 1
    if decj[k + nb] ne (da[k] gt 0)
      let wrong_decisions = wrong_decisions + 1
    end
    if decj[k + na + nb] ne (da[k] gt 0)
      let wrong_decisions_rel = wrong_decisions_rel + 1
    end
  end
  if cqj[k + na + nb] gt clk_q_ps_max
    let clk_q_ps_max = cqj[k + na + nb]
  end
  let k = k + 1
end
* worst clk->q of a pair of points; -1 if early did not move at either
let clk_q_ps_large = vecmax(cqj[nb + 0], cqj[nb + 1])
let clk_q_ps_pm1 = vecmax(cqj[nb + 8], cqj[nb + 9])
let clk_q_ps_small = vecmax(cqj[na + nb + 8], cqj[na + nb + 9])
if (cqj[nb + 0] lt 0) or (cqj[nb + 1] lt 0)
  let clk_q_ps_large = -1
end
if (cqj[nb + 8] lt 0) or (cqj[nb + 9] lt 0)
  let clk_q_ps_pm1 = -1
end
if (cqj[na + nb + 8] lt 0) or (cqj[na + nb + 9] lt 0)
  let clk_q_ps_small = -1
end
echo "points (D ps, decision, clk->q ps; -1: early did not move):"
let k = 0
while k lt nj
  let a = dj[k]
  let b = decj[k]
  let c = cqj[k]
  echo "  $&k  $&a  $&b  $&c"
  let k = k + 1
end
let x = decj[nb + 0]
echo "RESULT dec_m20ps = $&x"
let x = decj[nb + 2]
echo "RESULT dec_m10ps = $&x"
let x = decj[nb + 4]
echo "RESULT dec_m5ps = $&x"
let x = decj[nb + 6]
echo "RESULT dec_m2ps = $&x"
let x = decj[nb + 8]
echo "RESULT dec_m1ps = $&x"
let x = decj[nb + 10]
echo "RESULT dec_m0p5ps = $&x"
let x = decj[nb + 12]
echo "RESULT dec_0ps = $&x"
let x = decj[nb + 11]
echo "RESULT dec_p0p5ps = $&x"
let x = decj[nb + 9]
echo "RESULT dec_p1ps = $&x"
let x = decj[nb + 7]
echo "RESULT dec_p2ps = $&x"
let x = decj[nb + 5]
echo "RESULT dec_p5ps = $&x"
let x = decj[nb + 3]
echo "RESULT dec_p10ps = $&x"
let x = decj[nb + 1]
echo "RESULT dec_p20ps = $&x"
echo "RESULT offset_ps = $&offset_ps"
echo "RESULT hysteresis_ps = $&hysteresis_ps"
echo "RESULT wrong_decisions = $&wrong_decisions"
echo "RESULT wrong_decisions_rel = $&wrong_decisions_rel"
echo "RESULT clk_q_ps_large = $&clk_q_ps_large"
echo "RESULT clk_q_ps_pm1 = $&clk_q_ps_pm1"
echo "RESULT clk_q_ps_small = $&clk_q_ps_small"
echo "RESULT clk_q_ps_max = $&clk_q_ps_max"
echo "RESULT undecided = $&undecided"
echo "RESULT prime_fails = $&prime_fails"
echo "RESULT power_uw = $&power_uw"
rusage time accept
echo "RESULT done = 1"
.endc
