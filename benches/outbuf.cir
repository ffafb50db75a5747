* outbuf - one sib_outbuf per case, driven by a ring-like phase (trapezoid 0..vring, 60 ps edges,
* 50% duty at vring/2). out carries the PHY's 8 fF + 0.5 fF wire, tap 4 fF + 0.5 fF wire.
* vring is the ring's starved supply: 0.55 V at tt and ff, 0.5 V at ss; the extremes over corners
* (0.45 and 0.65 V) are run at 4.75 GHz for duty cycle and, DC, for static current.
* Figures (delays in -> out at vring/2 -> vdd/2; times 20-80%; duty error = high time / period - 50%):
*   tpd_rise_ps tpd_fall_ps tr_ps tf_ps dcd_pct power_uw cin_ff tap_tpd_rise_ps tap_tpd_fall_ps  (4 GHz)
*   tpd_rise_ps_475 tpd_fall_ps_475 tr_ps_475 tf_ps_475 dcd_pct_475 tap_tr_ps_475 tap_tf_ps_475   (4.75 GHz)
*   dcd_pct_475_v045 dcd_pct_475_v065 (4.75 GHz at vring 0.45 / 0.65 V)
*   dcd_pct_475_v042 (4.75 GHz, 0..0.42 V: the swing of the phases at 4.75 GHz at tt, ss and ff)
*   istatic_ua (in held at vring) istatic_ua_in0 (in held at 0) istatic_ua_v045 (in held at 0.45 V)
.param vring = {vdd < 0.68 ? 0.50 : 0.55}
.param tr_in = 60p
.param per4 = 250p
.param per475 = {1/4.75g}

* 4 GHz
vd1 vdd1 0 {vdd}
vin1 in1 0 PULSE(0 {vring} 20p {tr_in} {tr_in} {per4/2-tr_in} {per4})
X1 vdd1 0 in1 out1 tap1 sib_outbuf
Cl1 out1 0 8f
Cw1 out1 0 {0.5f*wire_scale}
Ct1 tap1 0 4f
Cwt1 tap1 0 {0.5f*wire_scale}
* 4.75 GHz
vd2 vdd2 0 {vdd}
vin2 in2 0 PULSE(0 {vring} 20p {tr_in} {tr_in} {per475/2-tr_in} {per475})
X2 vdd2 0 in2 out2 tap2 sib_outbuf
Cl2 out2 0 8f
Cw2 out2 0 {0.5f*wire_scale}
Ct2 tap2 0 4f
Cwt2 tap2 0 {0.5f*wire_scale}
* 4.75 GHz at the lowest and highest vring
vd5 vdd5 0 {vdd}
vin5 in5 0 PULSE(0 0.45 20p {tr_in} {tr_in} {per475/2-tr_in} {per475})
X5 vdd5 0 in5 out5 tap5 sib_outbuf
Cl5 out5 0 8f
Cw5 out5 0 {0.5f*wire_scale}
Ct5 tap5 0 4f
Cwt5 tap5 0 {0.5f*wire_scale}
vd6 vdd6 0 {vdd}
vin6 in6 0 PULSE(0 0.65 20p {tr_in} {tr_in} {per475/2-tr_in} {per475})
X6 vdd6 0 in6 out6 tap6 sib_outbuf
Cl6 out6 0 8f
Cw6 out6 0 {0.5f*wire_scale}
Ct6 tap6 0 4f
Cwt6 tap6 0 {0.5f*wire_scale}
* 4.75 GHz at the phases' own swing
vd8 vdd8 0 {vdd}
vin8 in8 0 PULSE(0 0.42 20p {tr_in} {tr_in} {per475/2-tr_in} {per475})
X8 vdd8 0 in8 out8 tap8 sib_outbuf
Cl8 out8 0 8f
Cw8 out8 0 {0.5f*wire_scale}
Ct8 tap8 0 4f
Cwt8 tap8 0 {0.5f*wire_scale}
* static: in held at vring, at 0, at 0.45 V
vd3 vdd3 0 {vdd}
vin3 in3 0 {vring}
X3 vdd3 0 in3 out3 tap3 sib_outbuf
Cl3 out3 0 8f
Ct3 tap3 0 4f
vd4 vdd4 0 {vdd}
vin4 in4 0 0
X4 vdd4 0 in4 out4 tap4 sib_outbuf
Cl4 out4 0 8f
Ct4 tap4 0 4f
vd7 vdd7 0 {vdd}
vin7 in7 0 0.45
X7 vdd7 0 in7 out7 tap7 sib_outbuf
Cl7 out7 0 8f
Ct7 tap7 0 4f

.options method=trap
.tran 0.5p 3.2n 0 0.5p

.control
run
let vdd = vdd1[0]
let vr = v(in3)[0]
let vh = vdd/2
let vi = vr/2
let v20 = 0.2*vdd
let v80 = 0.8*vdd
let fails = 0
* Each case: the first rising input crossing after 1 ns (tin), the output edges that follow it,
* and the next input falling crossing; edges are found one after the other (when ... td=).
* 4 GHz
meas tran a_in when v(in1)=$&vi rise=1 td=1n
meas tran a_inf when v(in1)=$&vi fall=1 td=$&a_in
meas tran a_r when v(out1)=$&vh rise=1 td=$&a_in
meas tran a_f when v(out1)=$&vh fall=1 td=$&a_inf
meas tran a_r2 when v(out1)=$&vh rise=1 td=$&a_f
meas tran a_kf when v(tap1)=$&vh fall=1 td=$&a_in
meas tran a_kr when v(tap1)=$&vh rise=1 td=$&a_inf
meas tran a_20 when v(out1)=$&v20 rise=1 td=$&a_in
meas tran a_80 when v(out1)=$&v80 rise=1 td=$&a_in
meas tran a_80f when v(out1)=$&v80 fall=1 td=$&a_inf
meas tran a_20f when v(out1)=$&v20 fall=1 td=$&a_inf
meas tran i_avg avg i(vd1) from=1.02n to=3.02n
* input charge over one rising and one falling half period (from the start of each input ramp)
meas tran q_up integ i(vin1) from=1.02n to=1.145n
meas tran q_dn integ i(vin1) from=1.145n to=1.27n
let tpd_rise_ps = (a_r - a_in)*1e12
let tpd_fall_ps = (a_f - a_inf)*1e12
let tr_ps = (a_80 - a_20)*1e12
let tf_ps = (a_20f - a_80f)*1e12
let dcd_pct = ((a_f - a_r)/(a_r2 - a_r) - 0.5)*100
let power_uw = -i_avg*vdd*1e6
let cin_ff = (abs(q_up) + abs(q_dn))/2/vr*1e15
let tap_tpd_rise_ps = (a_kf - a_in)*1e12
let tap_tpd_fall_ps = (a_kr - a_inf)*1e12
if (a_r2 - a_r < 240p) | (a_r2 - a_r > 260p) | (a_r - a_in > 125p) | (a_f - a_inf > 125p)
  let fails = fails + 1
end
* 4.75 GHz
meas tran b_in when v(in2)=$&vi rise=1 td=1n
meas tran b_inf when v(in2)=$&vi fall=1 td=$&b_in
meas tran b_r when v(out2)=$&vh rise=1 td=$&b_in
meas tran b_f when v(out2)=$&vh fall=1 td=$&b_inf
meas tran b_r2 when v(out2)=$&vh rise=1 td=$&b_f
meas tran b_20 when v(out2)=$&v20 rise=1 td=$&b_in
meas tran b_80 when v(out2)=$&v80 rise=1 td=$&b_in
meas tran b_80f when v(out2)=$&v80 fall=1 td=$&b_inf
meas tran b_20f when v(out2)=$&v20 fall=1 td=$&b_inf
meas tran b_k80f when v(tap2)=$&v80 fall=1 td=$&b_in
meas tran b_k20f when v(tap2)=$&v20 fall=1 td=$&b_in
meas tran b_k20 when v(tap2)=$&v20 rise=1 td=$&b_inf
meas tran b_k80 when v(tap2)=$&v80 rise=1 td=$&b_inf
let tpd_rise_ps_475 = (b_r - b_in)*1e12
let tpd_fall_ps_475 = (b_f - b_inf)*1e12
let tr_ps_475 = (b_80 - b_20)*1e12
let tf_ps_475 = (b_20f - b_80f)*1e12
let dcd_pct_475 = ((b_f - b_r)/(b_r2 - b_r) - 0.5)*100
let tap_tr_ps_475 = (b_k80 - b_k20)*1e12
let tap_tf_ps_475 = (b_k20f - b_k80f)*1e12
if (b_r2 - b_r < 200p) | (b_r2 - b_r > 221p) | (b_r - b_in > 105p) | (b_f - b_inf > 105p)
  let fails = fails + 1
end
* 4.75 GHz at vring 0.45 and 0.65 V: duty error
meas tran c_r when v(out5)=$&vh rise=1 td=1n
meas tran c_f when v(out5)=$&vh fall=1 td=$&c_r
meas tran c_r2 when v(out5)=$&vh rise=1 td=$&c_f
meas tran d_r when v(out6)=$&vh rise=1 td=1n
meas tran d_f when v(out6)=$&vh fall=1 td=$&d_r
meas tran d_r2 when v(out6)=$&vh rise=1 td=$&d_f
let dcd_pct_475_v045 = ((c_f - c_r)/(c_r2 - c_r) - 0.5)*100
let dcd_pct_475_v065 = ((d_f - d_r)/(d_r2 - d_r) - 0.5)*100
if (c_r2 - c_r < 200p) | (c_r2 - c_r > 221p) | (d_r2 - d_r < 200p) | (d_r2 - d_r > 221p)
  let fails = fails + 1
end
meas tran e_r when v(out8)=$&vh rise=1 td=1n
meas tran e_f when v(out8)=$&vh fall=1 td=$&e_r
meas tran e_r2 when v(out8)=$&vh rise=1 td=$&e_f
let dcd_pct_475_v042 = ((e_f - e_r)/(e_r2 - e_r) - 0.5)*100
if (e_r2 - e_r < 200p) | (e_r2 - e_r > 221p)
  let fails = fails + 1
end
* full swing at out and tap (4.75 GHz, after 1 ns)
meas tran o_max max v(out2) from=1n to=3.2n
meas tran o_min min v(out2) from=1n to=3.2n
meas tran k_max max v(tap2) from=1n to=3.2n
meas tran k_min min v(tap2) from=1n to=3.2n
let swing_min_pct = 100*(vecmin(vecmin(o_max - o_min) , (k_max - k_min)))/vdd
* static currents at the end of the run
let istatic_ua = -i(vd3)[length(time)-1]*1e6
let istatic_ua_in0 = -i(vd4)[length(time)-1]*1e6
let istatic_ua_v045 = -i(vd7)[length(time)-1]*1e6
echo "RESULT tpd_rise_ps = $&tpd_rise_ps"
echo "RESULT tpd_fall_ps = $&tpd_fall_ps"
echo "RESULT tr_ps = $&tr_ps"
echo "RESULT tf_ps = $&tf_ps"
echo "RESULT dcd_pct = $&dcd_pct"
echo "RESULT tap_tpd_rise_ps = $&tap_tpd_rise_ps"
echo "RESULT tap_tpd_fall_ps = $&tap_tpd_fall_ps"
echo "RESULT power_uw = $&power_uw"
echo "RESULT cin_ff = $&cin_ff"
echo "RESULT tpd_rise_ps_475 = $&tpd_rise_ps_475"
echo "RESULT tpd_fall_ps_475 = $&tpd_fall_ps_475"
echo "RESULT tr_ps_475 = $&tr_ps_475"
echo "RESULT tf_ps_475 = $&tf_ps_475"
echo "RESULT dcd_pct_475 = $&dcd_pct_475"
echo "RESULT tap_tr_ps_475 = $&tap_tr_ps_475"
echo "RESULT tap_tf_ps_475 = $&tap_tf_ps_475"
echo "RESULT dcd_pct_475_v045 = $&dcd_pct_475_v045"
echo "RESULT dcd_pct_475_v065 = $&dcd_pct_475_v065"
echo "RESULT dcd_pct_475_v042 = $&dcd_pct_475_v042"
echo "RESULT swing_min_pct = $&swing_min_pct"
echo "RESULT istatic_ua = $&istatic_ua"
echo "RESULT istatic_ua_in0 = $&istatic_ua_in0"
echo "RESULT istatic_ua_v045 = $&istatic_ua_v045"
echo "RESULT vring_v = $&vr"
echo "RESULT meas_fails = $&fails"
rusage time accept
echo "RESULT done = 1"
.endc
