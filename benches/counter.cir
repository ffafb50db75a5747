* counter - sib_counter driven by ideal eight-phase full-swing taps (PULSE, 10 ps edges, p_k
* delayed k.T/8, clk = p0), a 20 ps-edge reference and logic-level en/clr. q, f, g carry the
* 0.5 fF wire of the top; each case clears, opens the gate on one ref edge and closes it on another.
*   case 0: ring 4.013 GHz (not a whole number of periods per window), ref 250 MHz, gate
*           16 reference cycles; then 4 ns with the gate shut and the clocks running (idle power)
*           and q, f, g read 4.5 ns after the closing edge.
*   cases 1-12: the ref-to-p0 skew swept across the period, finely near the p0 edge and near the
*           3T/4 point where the gate switches retiming path; gate 2 reference cycles of a 1 GHz
*           reference (short runs; the gate logic does not depend on the ref rate).
*   case 13: top speed, ring 9.5 GHz, gate 2 cycles of a 1 GHz reference.
* Rule (spice/sib_counter.sp): periods = q + (mg - mf)/8 + f6.f4 - g6.g4, m = f0 ? s-1 : 7-s,
* s = f0+f1+f2+f3. frac_err = that - exact periods (skew phi = ref 50% crossing - p0 50% crossing).
* count_expected: p0 rising edges at which the gate is open by the same rule, from the exact phases.
* Figures: count count_expected f_code g_code frac_err power_uw_count power_uw_idle
*   worst_frac_err worst_count_err (sweep) count_top count_top_expected frac_err_top
.param tper = {1/4.013g}
.param rper = 4n
.param tref = 0.5n
.param ncyc = 16
.param tpost = 4.5n
.param tskew = 0
.param ten = {tref + rper*1.75}
.param topen = {tref + 2*rper}
.param tclose = {topen + ncyc*rper}
.param tstop = {tclose + tpost}

vdd vdd 0 {vdd}
* the eight taps, p_k lagging p0 by k.T/8; p0 first rises at 100 ps
vp0 p0 0 PULSE(0 {vdd} {100p + 0*tper/8} 10p 10p {tper/2-10p} {tper})
vp1 p1 0 PULSE(0 {vdd} {100p + 1*tper/8} 10p 10p {tper/2-10p} {tper})
vp2 p2 0 PULSE(0 {vdd} {100p + 2*tper/8} 10p 10p {tper/2-10p} {tper})
vp3 p3 0 PULSE(0 {vdd} {100p + 3*tper/8} 10p 10p {tper/2-10p} {tper})
vp4 p4 0 PULSE(0 {vdd} {100p + 4*tper/8} 10p 10p {tper/2-10p} {tper})
vp5 p5 0 PULSE(0 {vdd} {100p + 5*tper/8} 10p 10p {tper/2-10p} {tper})
vp6 p6 0 PULSE(0 {vdd} {100p + 6*tper/8} 10p 10p {tper/2-10p} {tper})
vp7 p7 0 PULSE(0 {vdd} {100p + 7*tper/8} 10p 10p {tper/2-10p} {tper})
* reference: first edge at tref (gate still shut: clears the gate flop), opening edge at topen
vref ref 0 PULSE(0 {vdd} {tref} 20p 20p {rper/2-20p} {rper})
Cref ref 0 {1f*wire_scale}
* en: rises a quarter cycle before the opening edge, falls a quarter cycle before the closing one
ven en 0 PWL(0 0 {ten} 0 {ten+20p} {vdd} {tclose-rper/4} {vdd} {tclose-rper/4+20p} 0)
vclr clr 0 PWL(0 {vdd} {tref+rper/4} {vdd} {tref+rper/4+20p} 0)
X1 vdd 0 p0 p0 p1 p2 p3 p4 p5 p6 p7 ref en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 f0 f1 f2 f3 f4 f5 f6 f7 g0 g1 g2 g3 g4 g5 g6 g7 sib_counter
Cq0 q0 0 {0.5f*wire_scale}
Cq1 q1 0 {0.5f*wire_scale}
Cq2 q2 0 {0.5f*wire_scale}
Cq3 q3 0 {0.5f*wire_scale}
Cq4 q4 0 {0.5f*wire_scale}
Cq5 q5 0 {0.5f*wire_scale}
Cq6 q6 0 {0.5f*wire_scale}
Cq7 q7 0 {0.5f*wire_scale}
Cq8 q8 0 {0.5f*wire_scale}
Cq9 q9 0 {0.5f*wire_scale}
Cf0 f0 0 {0.5f*wire_scale}
Cf1 f1 0 {0.5f*wire_scale}
Cf2 f2 0 {0.5f*wire_scale}
Cf3 f3 0 {0.5f*wire_scale}
Cf4 f4 0 {0.5f*wire_scale}
Cf5 f5 0 {0.5f*wire_scale}
Cf6 f6 0 {0.5f*wire_scale}
Cf7 f7 0 {0.5f*wire_scale}
Cg0 g0 0 {0.5f*wire_scale}
Cg1 g1 0 {0.5f*wire_scale}
Cg2 g2 0 {0.5f*wire_scale}
Cg3 g3 0 {0.5f*wire_scale}
Cg4 g4 0 {0.5f*wire_scale}
Cg5 g5 0 {0.5f*wire_scale}
Cg6 g6 0 {0.5f*wire_scale}
Cg7 g7 0 {0.5f*wire_scale}

.options method=trap rshunt=1e9
.control
let ncases = 14
* sweep skews (s, all positive: compose reads "a -b" as a subtraction): phi = ref crossing - p0
* crossing, mod T; 243.19-248.69 ps are 6, 2 and 0.5 ps before a p0 edge (T = 249.19 ps)
compose phis values 243.19e-12 247.19e-12 248.69e-12 0.5e-12 2e-12 6e-12 62e-12 124e-12 183e-12 186e-12 189e-12 192e-12
let worst = 0
let worstc = 0
let c = 0
while c lt ncases
  if c eq 0
    let tp = 1/4.013e9
    let rp = 4e-9
    let nc = 16
    let phi = 40e-12
  else
    if c lt 13
      let tp = 1/4.013e9
      let rp = 1e-9
      let nc = 2
      let phi = phis[c-1]
    else
      let tp = 1/9.5e9
      let rp = 1e-9
      let nc = 2
      let phi = 30e-12
    end
  end
  * the opening ref edge: crossing (tref + 2.rp + 10 ps) lands phi after a p0 crossing (100 ps + 5 ps + n.T)
  let nfix = floor((2*rp + 0.4e-9)/tp)
  let tr0 = 105e-12 + nfix*tp + phi - 10e-12 - 2*rp
  alterparam tper = $&tp
  alterparam rper = $&rp
  alterparam ncyc = $&nc
  alterparam tref = $&tr0
  if c eq 0
    alterparam tpost = 4.5e-9
  else
    alterparam tpost = 0.4e-9
  end
  reset
  let to = tr0 + 2*rp
  let tcl = to + nc*rp
  let tend = tcl + 4.5e-9
  if c gt 0
    let tend = tcl + 0.4e-9
  end
  let tmx = 1e-12
  if c eq 0
    let tmx = 2e-12
  end
  tran 1p $&tend 0 $&tmx
  meas tran vddv find v(vdd) at=1e-10
  let vh = vddv/2
  let tread = tend - 10e-12
  let q = 0
  let fc = 0
  let gc = 0
  foreach k 0 1 2 3 4 5 6 7 8 9
    meas tran bq find v(q$k) at=$&tread
    let q = q + (bq gt vh)*2^$k
  end
  foreach k 0 1 2 3 4 5 6 7
    meas tran bf find v(f$k) at=$&tread
    meas tran bg find v(g$k) at=$&tread
    let fc = fc + (bf gt vh)*2^$k
    let gc = gc + (bg gt vh)*2^$k
  end
  * decode the Johnson codes
  let fb = vector(8)
  let gb = vector(8)
  let j = 0
  while j lt 8
    let fb[j] = floor(fc/2^j) - 2*floor(fc/2^(j+1))
    let gb[j] = floor(gc/2^j) - 2*floor(gc/2^(j+1))
    let j = j + 1
  end
  let sf = fb[0] + fb[1] + fb[2] + fb[3]
  let sg = gb[0] + gb[1] + gb[2] + gb[3]
  let mf = fb[0]*(sf - 1) + (1 - fb[0])*(7 - sf)
  let mg = gb[0]*(sg - 1) + (1 - gb[0])*(7 - sg)
  let est = q + (mg - mf)/8 + fb[6]*fb[4] - gb[6]*gb[4]
  let exact = nc*rp/tp
  let err = est - exact
  * expected count from the exact phases at the two edges (capture instant taken at the ref crossing)
  let pho = phi/tp - floor(phi/tp)
  let phc = (phi + nc*rp)/tp - floor((phi + nc*rp)/tp)
  let qexp = exact - (phc - pho) - (pho ge 0.75) + (phc ge 0.75)
  let qexp = floor(qexp + 0.5)
  if c eq 0
    let t1 = to + 2e-9
    let t2 = tcl - 1e-9
    let t3 = tcl + 0.5e-9
    let t4 = tcl + 4.4e-9
    meas tran pcnt avg i(vdd) from=$&t1 to=$&t2
    meas tran pidl avg i(vdd) from=$&t3 to=$&t4
    let pwc = -pcnt*vddv*1e6
    let pwi = -pidl*vddv*1e6
    echo "RESULT count = $&q"
    echo "RESULT count_expected = $&qexp"
    echo "RESULT f_code = $&fc"
    echo "RESULT g_code = $&gc"
    echo "RESULT mf = $&mf"
    echo "RESULT mg = $&mg"
    echo "RESULT exact_periods = $&exact"
    echo "RESULT frac_err = $&err"
    echo "RESULT power_uw_count = $&pwc"
    echo "RESULT power_uw_idle = $&pwi"
  else
    if c lt 13
      let phps = phi*1e12
      echo "sweep phi_ps $&phps q $&q qexp $&qexp f $&fc g $&gc mf $&mf mg $&mg err $&err"
      if abs(err) gt worst
        let worst = abs(err)
      end
      if abs(q - qexp) gt worstc
        let worstc = abs(q - qexp)
      end
    else
      echo "RESULT count_top = $&q"
      echo "RESULT count_top_expected = $&qexp"
      echo "RESULT frac_err_top = $&err"
    end
  end
  let c = c + 1
end
echo "RESULT worst_frac_err = $&worst"
echo "RESULT worst_count_err = $&worstc"
rusage time accept
echo "RESULT done = 1"
.endc
