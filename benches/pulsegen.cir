* pulsegen: sib_pulsegen at one corner.
* Part 1, 8 reference edges (250 MHz, 20 ps edges), code 32:
*   e0, e1 win high                   -> pulse
*   e2 win low                        -> none
*   e3 win rises 5 ps before the edge -> full pulse or none
*   e4 win falls 5 ps after the edge  -> full pulse or none (was high since e3)
*   e5 win rises 5 ps after the edge  -> full pulse or none
*   e6 win falls 5 ps before the edge -> full pulse or none
*   e7 win high, en low               -> none
*   Figures: pulse width, ref->pulse delay and centre (e0), runts (any pulse above 10% of vdd
*   that is under 80% of full swing or off the e0 width by more than 15%), gate errors (e0, e1
*   must pulse; e2, e7 must not), missing strobes, the strobe's shift between edges with and
*   without a pulse, power over e0..e1 (two pulsing cycles).
* Part 2, one edge per run: strobe delay at all 64 codes (mean, least and largest step).
* Part 3, one edge per run at code 32: strobe delay and pulse centre at vdd +-10 mV.
* Loads: inj drives the ring's pulse switch (a 72-fin nmos_slvt gate, channel near vring/2)
* plus 0.5 fF wire; injb only its 0.5 fF wire (the ring does not use it); strobe 3 fF
* (StrongARM clock stand-in) plus 0.5 fF wire.

.param tp=4n t0e=100p
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} {t0e-10p} 20p 20p {tp/2-20p} {tp})
Cw_ref ref 0 {1f*wire_scale}
* win: PWL, 20 ps edges, times relative to each edge e_k = t0e + k*tp
Vwin win 0 pwl(0 {vdd} {t0e+1*tp+2n} {vdd} {t0e+1*tp+2n+20p} 0
+ {t0e+3*tp-5p-10p} 0 {t0e+3*tp-5p+10p} {vdd}
+ {t0e+4*tp+5p-10p} {vdd} {t0e+4*tp+5p+10p} 0
+ {t0e+5*tp+5p-10p} 0 {t0e+5*tp+5p+10p} {vdd}
+ {t0e+6*tp-5p-10p} {vdd} {t0e+6*tp-5p+10p} 0
+ {t0e+6*tp+2n} 0 {t0e+6*tp+2n+20p} {vdd})
Ven en 0 pwl(0 {vdd} {t0e+6*tp+2n} {vdd} {t0e+6*tp+2n+20p} 0)
Cw_win win 0 {0.5f*wire_scale}
Cw_en en 0 {0.5f*wire_scale}
* strobe code, t5..t0 = 100000 (32)
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {vdd}

Xpg vdd 0 ref win en t0 t1 t2 t3 t4 t5 inj injb strobe sib_pulsegen

Vmid mid 0 0.2
Ng_inj mid inj mid 0 nmos_slvt nfin=72 l=21n
Cw_inj inj 0 {0.5f*wire_scale}
Cw_injb injb 0 {0.5f*wire_scale}
Cg_strobe strobe 0 3f
Cw_strobe strobe 0 {0.5f*wire_scale}

.options method=trap
.csparam vsup = {vdd}

.control
set noaskquit
* figures that outlive a plot are kept in the const plot or in shell variables
setplot const
let vh = vsup/2
let v80 = 0.8*vsup
let v10 = 0.1*vsup
let tpv = 4e-9
let t0v = 100e-12
let sdel = vector(64)
let sv = vector(2)
let cv = vector(2)

* ---------- part 1: gating, width, delay, power (code 32) ----------
tran 1p 32.2n 0 1p
let k = 0
let runts = 0
let pulses = 0
let gate_err = 0
let strobe_miss = 0
let w0 = -1
let dly0 = -1
let ib1 = -1
let ib2 = -1
let sd_p = 0
let sd_n = 0
let n_p = 0
let n_n = 0
while k < 8
  let te = t0v + k*tpv
  let ta = te - 50e-12
  let tw1 = te + 150e-12
  let pk = -1
  meas tran pk max v(inj) from=$&te to=$&tw1
  let ws = -1
  let sd = -1
  meas tran sd trig v(ref) val=$&vh td=$&ta rise=1 targ v(strobe) val=$&vh td=$&ta rise=1
  if sd < 0 | sd > 200e-12
    let strobe_miss = strobe_miss + 1
  end
  let has = 0
  if pk > v10
    let has = 1
    let pulses = pulses + 1
    meas tran ws trig v(inj) val=$&vh td=$&ta rise=1 targ v(inj) val=$&vh td=$&ta fall=1
    if k = 0
      let w0 = ws
      meas tran dly0 trig v(ref) val=$&vh td=$&ta rise=1 targ v(inj) val=$&vh td=$&ta rise=1
      meas tran ib1 trig v(ref) val=$&vh td=$&ta rise=1 targ v(injb) val=$&vh td=$&ta fall=1
      meas tran ib2 trig v(ref) val=$&vh td=$&ta rise=1 targ v(injb) val=$&vh td=$&ta rise=1
    end
    if pk < v80 | ws < 0 | abs(ws - w0) > 0.15*w0
      let runts = runts + 1
      echo "runt at edge $&k: peak $&pk width $&ws"
    end
  end
  if has = 1
    let sd_p = sd_p + sd
    let n_p = n_p + 1
  else
    let sd_n = sd_n + sd
    let n_n = n_n + 1
  end
  if (k = 0 | k = 1) & has = 0
    let gate_err = gate_err + 1
  end
  if (k = 2 | k = 7) & has = 1
    let gate_err = gate_err + 1
  end
  echo "edge $&k: inj peak $&pk width $&ws strobe delay $&sd"
  let k = k + 1
end
if w0 < 0 | dly0 < 0 | ib1 < 0 | ib2 < 0
  echo "ERROR: no pulse measured on the first edge"
end
let pw0 = 1
meas tran pw0 avg i(Vdd) from=50p to=8.05n
if pw0 > 0
  echo "ERROR: supply current not measured"
end
let power_uw = -pw0*vsup*1e6
let pulse_width_ps = w0*1e12
let pulse_delay_ps = dly0*1e12
let pulse_centre_ps = (dly0 + w0/2)*1e12
let injb_lead_ps = (dly0 - ib1)*1e12
let injb_lead_end_ps = (dly0 + w0 - ib2)*1e12
let strobe_pulse_shift_ps = (sd_p/n_p - sd_n/n_n)*1e12
set centre = "$&pulse_centre_ps"
echo "RESULT pulse_width_ps = $&pulse_width_ps"
echo "RESULT pulse_delay_ps = $&pulse_delay_ps"
echo "RESULT pulse_centre_ps = $&pulse_centre_ps"
echo "RESULT injb_lead_ps = $&injb_lead_ps"
echo "RESULT injb_lead_end_ps = $&injb_lead_end_ps"
echo "RESULT pulses = $&pulses"
echo "RESULT runts = $&runts"
echo "RESULT gate_errors = $&gate_err"
echo "RESULT strobe_missing = $&strobe_miss"
echo "RESULT strobe_pulse_shift_ps = $&strobe_pulse_shift_ps"
echo "RESULT power_uw = $&power_uw"
destroy all

* ---------- part 2: strobe delay over all 64 codes (one edge each) ----------
let c = 0
let bad = 0
while c < 64
  let b0 = (c - 2*floor(c/2))*vsup
  let b1 = (floor(c/2) - 2*floor(c/4))*vsup
  let b2 = (floor(c/4) - 2*floor(c/8))*vsup
  let b3 = (floor(c/8) - 2*floor(c/16))*vsup
  let b4 = (floor(c/16) - 2*floor(c/32))*vsup
  let b5 = floor(c/32)*vsup
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&b5
  tran 0.5p 250p 0 0.5p
  let sd = -1
  meas tran sd trig v(ref) val=$&vh rise=1 targ v(strobe) val=$&vh rise=1
  if sd < 0
    let bad = bad + 1
  end
  let sdel[c] = sd*1e12
  destroy all
  let c = c + 1
end
if bad > 0
  echo "ERROR: strobe delay not measured on $&bad codes"
end
let step_min = 1e3
let step_max = -1e3
let c = 1
while c < 64
  let st = sdel[c] - sdel[c-1]
  if st < step_min
    let step_min = st
  end
  if st > step_max
    let step_max = st
  end
  let c = c + 1
end
let step_mean = (sdel[63] - sdel[0])/63
let d0 = sdel[0]
let d1 = sdel[1]
let d31 = sdel[31]
let d32 = sdel[32]
let d33 = sdel[33]
let d62 = sdel[62]
let d63 = sdel[63]
let off32 = d32 - $centre
echo "RESULT strobe_d0_ps = $&d0"
echo "RESULT strobe_d1_ps = $&d1"
echo "RESULT strobe_d31_ps = $&d31"
echo "RESULT strobe_d32_ps = $&d32"
echo "RESULT strobe_d33_ps = $&d33"
echo "RESULT strobe_d62_ps = $&d62"
echo "RESULT strobe_d63_ps = $&d63"
echo "RESULT strobe_step_ps = $&step_mean"
echo "RESULT strobe_step_min_ps = $&step_min"
echo "RESULT strobe_step_max_ps = $&step_max"
echo "RESULT strobe32_minus_centre_ps = $&off32"

* ---------- part 3: supply sensitivity at code 32 (vdd +-10 mV) ----------
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $&vsup
let j = 0
while j < 2
  let vs = vsup + (2*j - 1)*0.01
  alter vdd dc = $&vs
  tran 0.5p 250p 0 0.5p
  let sd = -1
  let ds = -1
  let wd = -1
  meas tran sd trig v(ref) val=$&vh rise=1 targ v(strobe) val=$&vh rise=1
  meas tran ds trig v(ref) val=$&vh rise=1 targ v(inj) val=$&vh rise=1
  meas tran wd trig v(inj) val=$&vh rise=1 targ v(inj) val=$&vh fall=1
  if sd < 0 | ds < 0 | wd < 0
    echo "ERROR: supply-step measurement failed"
  end
  let sv[j] = sd*1e12
  let cv[j] = (ds + wd/2)*1e12
  destroy all
  let j = j + 1
end
alter vdd dc = $&vsup
let strobe_sens = (sv[1] - sv[0])/20
let centre_sens = (cv[1] - cv[0])/20
let rel_sens = strobe_sens - centre_sens
echo "RESULT strobe_vdd_ps_per_mv = $&strobe_sens"
echo "RESULT centre_vdd_ps_per_mv = $&centre_sens"
echo "RESULT strobe_rel_vdd_ps_per_mv = $&rel_sens"
rusage time accept
echo "RESULT done = 1"
.endc
