* sib_counter bench: gated count and eight-phase capture against a swept reference skew
.param tper = {1/4.013g}
.param rper = 4n
.param tref = 0.5n
.param ncyc = 16
.param tpost = 20n
.param ten = {tref + rper*1.75}
.param topen = {tref + 2*rper}
.param tclose = {topen + ncyc*rper}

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

.options method=trap rshunt=1e8
.control
let ncases = 15
* skew fractions of the ring period (phi = ref crossing - p0 crossing, mod T)
compose fr values 0.02 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.3 0.8
let worst = 0
let worstt = 0
let c = 0
while c lt ncases
  if c eq 0
    let tp = 1/4.013e9
    let rp = 4e-9
    let nc = 16
    let phi = 0.16*tp
  else
    let rp = 0.5e-9
    let nc = 2
    let tp = 1/4.013e9
    if c gt 12
      let tp = 1/9.5e9
    end
    let phi = fr[c-1]*tp
  end
  * the opening ref edge: crossing (tref + 2.rp + 10 ps) lands phi after a p0 crossing (100 ps + 5 ps + n.T)
  let nfix = floor((2*rp + 0.4e-9)/tp)
  let tr0 = 105e-12 + nfix*tp + phi - 10e-12 - 2*rp
  alterparam tper = $&tp
  alterparam rper = $&rp
  alterparam ncyc = $&nc
  alterparam tref = $&tr0
  reset
  let to = tr0 + 2*rp
  let tcl = to + nc*rp
  let tend = tcl + 12e-9
  let tmx = 2e-12
  if c gt 0
    let tend = tcl + 0.4e-9
  end
  * cases 1-12 give the figures only their codes: 4 ps steps (the same codes as at 2 ps)
  if (c gt 0) & (c lt 13)
    let tmx = 4e-12
  end
  tran 1p $&tend 0 $&tmx
  meas tran vddv find v(vdd) at=1e-10
  let vh = vddv/2
  * read f inside the window (opening phase) and after it (closing phase), q after it
  let tfo = to + rp/2
  let tread = tend - 10e-12
  let q = 0
  let fc = 0
  let gc = 0
  foreach k 0 1 2 3 4 5 6 7 8 9
    meas tran bq find v(q$k) at=$&tread
    let q = q + (bq gt vh)*2^$k
  end
  foreach k 0 1 2 3 4 5 6 7
    meas tran bf find v(f$k) at=$&tfo
    meas tran bg find v(g$k) at=$&tread
    let fc = fc + (bf gt vh)*2^$k
    let gc = gc + (bg gt vh)*2^$k
  end
  let n = q + 1 - 1024*floor((q + 1)/1024)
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
  let est = n + (mg - mf)/8 + fb[5]*fb[4] - gb[5]*gb[4]
  let exact = nc*rp/tp
  let err = est - exact
  * capture instants: acc falling through vdd/2 after each gate edge
  let tw1 = to - 0.1e-9
  let tw2 = tcl - 0.1e-9
  meas tran tco when v(x1.acc)=$&vh fall=1 from=$&tw1
  meas tran tcc when v(x1.acc)=$&vh fall=1 from=$&tw2
  * expected edges from the exact phases at those instants (p0 crossings at 105 ps + k.T)
  let pho = (tco - 105e-12)/tp - floor((tco - 105e-12)/tp)
  let phc = (tcc - 105e-12)/tp - floor((tcc - 105e-12)/tp)
  let nexp = (tcc - tco)/tp - (phc - pho) - (pho ge 0.75) + (phc ge 0.75)
  let nexp = floor(nexp + 0.5)
  let dco = (tco - to - 10e-12)*1e12
  let dcc = (tcc - tcl - 10e-12)*1e12
  if c eq 0
    let t5 = tcl + 4.5e-9
    let ql = 0
    foreach k 0 1 2 3 4 5 6 7 8 9
      meas tran bq find v(q$k) at=$&t5
      let ql = ql + (bq gt vh)*2^$k
    end
    let nearly = ql + 1 - 1024*floor((ql + 1)/1024)
    let t1 = to + 2e-9
    let t2 = tcl - 1e-9
    let t3 = tcl + 1e-9
    let t4 = tcl + 11.5e-9
    meas tran pcnt avg i(vdd) from=$&t1 to=$&t2
    meas tran pidl avg i(vdd) from=$&t3 to=$&t4
    let pwc = -pcnt*vddv*1e6
    let pwi = -pidl*vddv*1e6
    echo "RESULT count = $&nearly"
    echo "RESULT count_late = $&n"
    echo "RESULT count_expected = $&nexp"
    echo "RESULT f_code = $&fc"
    echo "RESULT g_code = $&gc"
    echo "RESULT mf = $&mf"
    echo "RESULT mg = $&mg"
    echo "RESULT exact_periods = $&exact"
    echo "RESULT frac_err = $&err"
    echo "RESULT capture_delay_ps = $&dco"
    echo "RESULT capture_delay_close_ps = $&dcc"
    echo "RESULT power_uw_count = $&pwc"
    echo "RESULT power_uw_idle = $&pwi"
  else
    let phps = phi*1e12
    echo "case $&c tp_ps $&tp phi_ps $&phps n $&n nexp $&nexp f $&fc g $&gc mf $&mf mg $&mg err $&err cap_ps $&dco $&dcc"
    if c lt 13
      if abs(err) gt worst
        let worst = abs(err)
      end
    else
      if abs(err) gt worstt
        let worstt = abs(err)
      end
      if c eq 13
        echo "RESULT count_top = $&n"
        echo "RESULT count_top_expected = $&nexp"
      end
    end
  end
  let c = c + 1
end
echo "RESULT worst_frac_err = $&worst"
echo "RESULT frac_err_top = $&worstt"
rusage time accept
echo "RESULT done = 1"
.endc
