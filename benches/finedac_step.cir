* finedac_step: sib_bias + sib_finedac stepping into the running ring (apart from the static deck: at ff the two together found no operating point)
.param rdrv=1k
.param t1=22n t2=37n

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* transient: the bias and DAC feed the ring (band 8, running, injection off); code 511 ->
* 512 (a segment boundary and the binary part's carry) at t1, 512 -> 513 (one LSB) at t2, bits through 1 kohm, 20 ps edges;
* t1 after 22 ns: started from the operating point, the DAC's current settles by 14 LSB with
* a time constant of about 4 ns (0.25 LSB left at 18 ns, tt)
Xbt vdd 0 hi ibt sib_bias
Xdt vdd 0 ibt hi t0 t1b t1b t1b t1b t1b t1b t1b t1b t9 dout sib_finedac
Vmt dout vring 0
Xring vdd 0 vring inj injb lo lo lo hi p0 p1 p2 p3 p4 p5 p6 p7 sib_ring
Vt0 t0s 0 pwl(0 {vdd} {t1} {vdd} {t1+20p} 0 {t2} 0 {t2+20p} {vdd})
Vt1 t1s 0 pwl(0 {vdd} {t1} {vdd} {t1+20p} 0)
Vt9 t9s 0 pwl(0 0 {t1} 0 {t1+20p} {vdd})
Rt0 t0s t0 {rdrv}
Rt1 t1s t1b {rdrv}
Rt9 t9s t9 {rdrv}
Rinj lo inj {rdrv}
Rinjb hi injb {rdrv}
Cwt ibt 0 {0.5f*wire_scale}
Cwv vring 0 {0.5f*wire_scale}
Cw0 p0 0 {0.5f*wire_scale}
Cw1 p1 0 {0.5f*wire_scale}
Cw2 p2 0 {0.5f*wire_scale}
Cw3 p3 0 {0.5f*wire_scale}
Cw4 p4 0 {0.5f*wire_scale}
Cw5 p5 0 {0.5f*wire_scale}
Cw6 p6 0 {0.5f*wire_scale}
Cw7 p7 0 {0.5f*wire_scale}
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0.45 v(p5)=0.45 v(p6)=0.45 v(p7)=0.45

.nodeset v(ibt)={vdd-0.3} v(xbt.gn)=0.3 v(xdt.gn)=0.3 v(xdt.vcas)={vdd-0.31} v(xdt.k)={vdd-0.07}
.options method=trap rshunt=1e8
.control
* ---- transient: carry and LSB into the running ring ----
tran 1p 52n 0 2p
* the ring's period, from its settled stretch before the carry
meas tran pa when v(p0)=v(p4) rise=1 td=18n
meas tran pb when v(p0)=v(p4) rise=9 td=18n
let tper = (pb - pa) / 8
let fring = 1e-9 / tper
echo "RESULT fring_ghz = $&fring"
let io = i(vmt)
* levels: whole periods before t1, before t2 and at the end
let tw = 12 * tper
let a1 = 22e-9 - tw
let a2 = 37e-9 - tw
let a3 = 52e-9 - tw
meas tran lv0 avg io from=$&a1 to=22n
meas tran lv1 avg io from=$&a2 to=37n
meas tran lv2 avg io from=$&a3 to=52n
* LSB from the level at 512 over its 3712 units (the nominal weights, I = 3200 + d; the static
* deck measures the real LSB)
let lsbn = lv1 / 3712
set lsbv = "$&lsbn"
let r = (lv1 - lv0) / $lsbv
echo "RESULT carry_step_lsb = $&r"
let r = (lv2 - lv1) / $lsbv
echo "RESULT lsb_step_lsb = $&r"
* error of the one-period mean 0.5, 1, 2 and 4 ns after each step, in LSB of the final level
foreach dt 500 1000 2000 4000
  let f1 = 22e-9 + $dt * 1e-12
  let g1 = f1 + tper
  let f2 = 37e-9 + $dt * 1e-12
  let g2 = f2 + tper
  meas tran e1 avg io from=$&f1 to=$&g1
  meas tran e2 avg io from=$&f2 to=$&g2
  let r = (e1 - lv1) / $lsbv
  echo "RESULT carry_err_{$dt}ps_lsb = $&r"
  let r = (e2 - lv2) / $lsbv
  echo "RESULT lsb_err_{$dt}ps_lsb = $&r"
end
* glitch charge: the current against its final level over whole periods from the last
* p0 rising crossing before the step to 14 periods later
let w1 = 22e-9 - tper
let w2 = 37e-9 - tper
meas tran s1 when v(p0)=v(p4) rise=1 td=$&w1
meas tran s2 when v(p0)=v(p4) rise=1 td=$&w2
let u1 = s1 + 14 * tper
let u2 = s2 + 14 * tper
meas tran q1 integ io from=$&s1 to=$&u1
meas tran q2 integ io from=$&s2 to=$&u2
let r = (q1 - lv1 * (u1 - s1)) * 1e15
echo "RESULT glitch_carry_fc = $&r"
let r = (q2 - lv2 * (u2 - s2)) * 1e15
echo "RESULT glitch_lsb_fc = $&r"
rusage time accept
echo "RESULT done = 1"
.endc
