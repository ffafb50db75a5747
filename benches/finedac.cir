* finedac: sib_bias + sib_finedac, static over the ring's supply range (the step into the running ring: finedac_step)
.param rdrv=1k
.param t1=22n t2=37n

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* static: one bias and DAC a code, outputs through meters onto vring, swept by vr
.subckt dacb vdd vss en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 out
xb vdd vss en ibias sib_bias
xd vdd vss ibias en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 out sib_finedac
Cwi ibias vss {0.5f*wire_scale}
.ends dacb
* codes 0 1 2 127 128 255 256 511 512 767 768 1022 1023, bits d0..d9
Xs0  vdd 0 hi lo lo lo lo lo lo lo lo lo lo o0  dacb
Xs1  vdd 0 hi hi lo lo lo lo lo lo lo lo lo o1  dacb
Xs2  vdd 0 hi lo hi lo lo lo lo lo lo lo lo o2  dacb
Xs3  vdd 0 hi hi hi hi hi hi hi hi lo lo lo o3  dacb
Xs4  vdd 0 hi lo lo lo lo lo lo lo hi lo lo o4  dacb
Xs5  vdd 0 hi hi hi hi hi hi hi hi hi lo lo o5  dacb
Xs6  vdd 0 hi lo lo lo lo lo lo lo lo hi lo o6  dacb
Xs7  vdd 0 hi hi hi hi hi hi hi hi hi hi lo o7  dacb
Xs8  vdd 0 hi lo lo lo lo lo lo lo lo lo hi o8  dacb
Xs9  vdd 0 hi hi hi hi hi hi hi hi hi lo hi o9  dacb
Xs10 vdd 0 hi lo lo lo lo lo lo lo lo hi hi o10 dacb
Xs11 vdd 0 hi lo hi hi hi hi hi hi hi hi hi o11 dacb
Xs12 vdd 0 hi hi hi hi hi hi hi hi hi hi hi o12 dacb
Vm0  o0  vs 0
Vm1  o1  vs 0
Vm2  o2  vs 0
Vm3  o3  vs 0
Vm4  o4  vs 0
Vm5  o5  vs 0
Vm6  o6  vs 0
Vm7  o7  vs 0
Vm8  o8  vs 0
Vm9  o9  vs 0
Vm10 o10 vs 0
Vm11 o11 vs 0
Vm12 o12 vs 0
Vr   vs 0 0.42
* each copy starts its solve near the working point: the self-biased loops fail from zero at ff
.nodeset v(xs0.ibias)={vdd-0.3} v(xs0.xb.gn)=0.3 v(xs0.xd.gn)=0.3 v(xs0.xd.vcas)={vdd-0.31} v(xs0.xd.k)={vdd-0.07}
.nodeset v(xs1.ibias)={vdd-0.3} v(xs1.xb.gn)=0.3 v(xs1.xd.gn)=0.3 v(xs1.xd.vcas)={vdd-0.31} v(xs1.xd.k)={vdd-0.07}
.nodeset v(xs2.ibias)={vdd-0.3} v(xs2.xb.gn)=0.3 v(xs2.xd.gn)=0.3 v(xs2.xd.vcas)={vdd-0.31} v(xs2.xd.k)={vdd-0.07}
.nodeset v(xs3.ibias)={vdd-0.3} v(xs3.xb.gn)=0.3 v(xs3.xd.gn)=0.3 v(xs3.xd.vcas)={vdd-0.31} v(xs3.xd.k)={vdd-0.07}
.nodeset v(xs4.ibias)={vdd-0.3} v(xs4.xb.gn)=0.3 v(xs4.xd.gn)=0.3 v(xs4.xd.vcas)={vdd-0.31} v(xs4.xd.k)={vdd-0.07}
.nodeset v(xs5.ibias)={vdd-0.3} v(xs5.xb.gn)=0.3 v(xs5.xd.gn)=0.3 v(xs5.xd.vcas)={vdd-0.31} v(xs5.xd.k)={vdd-0.07}
.nodeset v(xs6.ibias)={vdd-0.3} v(xs6.xb.gn)=0.3 v(xs6.xd.gn)=0.3 v(xs6.xd.vcas)={vdd-0.31} v(xs6.xd.k)={vdd-0.07}
.nodeset v(xs7.ibias)={vdd-0.3} v(xs7.xb.gn)=0.3 v(xs7.xd.gn)=0.3 v(xs7.xd.vcas)={vdd-0.31} v(xs7.xd.k)={vdd-0.07}
.nodeset v(xs8.ibias)={vdd-0.3} v(xs8.xb.gn)=0.3 v(xs8.xd.gn)=0.3 v(xs8.xd.vcas)={vdd-0.31} v(xs8.xd.k)={vdd-0.07}
.nodeset v(xs9.ibias)={vdd-0.3} v(xs9.xb.gn)=0.3 v(xs9.xd.gn)=0.3 v(xs9.xd.vcas)={vdd-0.31} v(xs9.xd.k)={vdd-0.07}
.nodeset v(xs10.ibias)={vdd-0.3} v(xs10.xb.gn)=0.3 v(xs10.xd.gn)=0.3 v(xs10.xd.vcas)={vdd-0.31} v(xs10.xd.k)={vdd-0.07}
.nodeset v(xs11.ibias)={vdd-0.3} v(xs11.xb.gn)=0.3 v(xs11.xd.gn)=0.3 v(xs11.xd.vcas)={vdd-0.31} v(xs11.xd.k)={vdd-0.07}
.nodeset v(xs12.ibias)={vdd-0.3} v(xs12.xb.gn)=0.3 v(xs12.xd.gn)=0.3 v(xs12.xd.vcas)={vdd-0.31} v(xs12.xd.k)={vdd-0.07}

.options method=trap rshunt=1e8
.control
let vddv = @vdd[dc]
let vtop = floor((vddv - 0.1) / 0.005 + 0.5) * 0.005
* ---- static: every code over vring = 0.35 V .. vdd - 0.1 V (continuation from one solve) ----
dc vr 0.35 $&vtop 0.005
let vr = v(vs)
let lsb = (i(vm12) - i(vm0)) / 1023
let d1 = (i(vm1) - i(vm0)) / lsb
let d2 = (i(vm4) - i(vm3)) / lsb
let d3 = (i(vm6) - i(vm5)) / lsb
let d4 = (i(vm8) - i(vm7)) / lsb
let d5 = (i(vm10) - i(vm9)) / lsb
let d6 = (i(vm12) - i(vm11)) / lsb
let r = vecmax(abs(d1 - 1))
let dnl = r
let r = vecmax(abs(d2 - 1))
if r > dnl
  let dnl = r
end
let r = vecmax(abs(d3 - 1))
if r > dnl
  let dnl = r
end
let r = vecmax(abs(d4 - 1))
if r > dnl
  let dnl = r
end
let r = vecmax(abs(d5 - 1))
if r > dnl
  let dnl = r
end
let r = vecmax(abs(d6 - 1))
if r > dnl
  let dnl = r
end
let mstep = vecmin(d1)
let r = vecmin(d2)
if r < mstep
  let mstep = r
end
let r = vecmin(d3)
if r < mstep
  let mstep = r
end
let r = vecmin(d4)
if r < mstep
  let mstep = r
end
let r = vecmin(d5)
if r < mstep
  let mstep = r
end
let r = vecmin(d6)
if r < mstep
  let mstep = r
end
echo "RESULT dnl_worst_lsb = $&dnl"
echo "RESULT minstep_lsb = $&mstep"
let iv0 = i(vm0)
let iv8 = i(vm8)
let iv12 = i(vm12)
meas dc a0 find iv0 at=0.42
meas dc a8 find iv8 at=0.42
meas dc a12 find iv12 at=0.42
meas dc b0 find iv0 at=0.35
meas dc b8 find iv8 at=0.35
meas dc b12 find iv12 at=0.35
meas dc c0 find iv0 at=0.50
meas dc c8 find iv8 at=0.50
meas dc c12 find iv12 at=0.50
let r = a0 * 1e3
echo "RESULT iring_d0_ma = $&r"
let r = a8 * 1e3
echo "RESULT iring_d512_ma = $&r"
let r = a12 * 1e3
echo "RESULT iring_d1023_ma = $&r"
let lsb42 = (a12 - a0) / 1023
set lsbv = "$&lsb42"
let r = lsb42 * 1e9
echo "RESULT lsb_na = $&r"
let r = 100 * lsb42 / a8
echo "RESULT lsb_pct_mid = $&r"
let r = 100 * (a12 / a0 - 1)
echo "RESULT span_pct = $&r"
* compliance: the drop from 0.35 to 0.50 V against the 0.42 V value
let r = 100 * (b0 - c0) / a0
echo "RESULT comp_d0_pct = $&r"
let r = 100 * (b8 - c8) / a8
echo "RESULT comp_d512_pct = $&r"
let r = 100 * (b12 - c12) / a12
echo "RESULT comp_d1023_pct = $&r"
let r = 0.15 / (b8 - c8) / 1e3
echo "RESULT rout_d512_kohm = $&r"
let r = 100 * (iv8[length(iv8) - 1] - a8) / a8
echo "RESULT dvring_top_d512_pct = $&r"
rusage time accept
echo "RESULT done = 1"
.endc
