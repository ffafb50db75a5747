* bias: sib_bias started by en, closing its loop through sib_finedac (code 512), which feeds the ring
.param ten=10n rdrv=1k
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Ven ens0 0 pwl(0 0 {ten} 0 {ten+20p} {vdd})
Venop ens ens0 0
Ren ens en {rdrv}
Xb vddb 0 en ibm sib_bias
Vmi ibias ibm 0
Xd vdd 0 ibias en lo lo lo lo lo lo lo lo lo hi dout sib_finedac
Vr dout vring 0
Xring vdd 0 vring inj injb lo lo lo hi p0 p1 p2 p3 p4 p5 p6 p7 sib_ring
Rinj lo inj {rdrv}
Rinjb hi injb {rdrv}
Cwi ibias 0 {0.5f*wire_scale}
Cwe en 0 {0.5f*wire_scale}
Cwv vring 0 {0.5f*wire_scale}
Cw0 p0 0 {0.5f*wire_scale}
Cw1 p1 0 {0.5f*wire_scale}
Cw2 p2 0 {0.5f*wire_scale}
Cw3 p3 0 {0.5f*wire_scale}
Cw4 p4 0 {0.5f*wire_scale}
Cw5 p5 0 {0.5f*wire_scale}
Cw6 p6 0 {0.5f*wire_scale}
Cw7 p7 0 {0.5f*wire_scale}
.options method=trap abstol=1e-10 rshunt=1e8
.control
let vddv = @vdd[dc]
* off: the operating point with en low
op
let r = i(vmi) * 1e9
echo "RESULT iref_off_na = $&r"
let r = i(vr) * 1e6
echo "RESULT iring_off_ua = $&r"
* cold start: en rises at 10 ns, the ring starts by itself; 500 ns: the kick, the DAC's gate-filter
* bypass (off ~150 ns after en at tt) and the settles (115 ns at tt, 147 at ss) end inside the
* run; final values over its last 10 ns; 5 ps steps, 50 a ring period (2 ps: the same currents
* and settling times, the ring 0.15 % faster)
tran 5p 500n 0 5p
let tend = 500e-9
let tfin = tend - 10e-9
let iref = i(vmi)
meas tran ifin avg iref from=$&tfin to=$&tend
meas tran ipb avg i(vddb) from=$&tfin to=$&tend
meas tran idd avg i(vdd) from=$&tfin to=$&tend
let r = ifin * 1e6
echo "RESULT iref_ua = $&r"
* settling: last time Iref is more than 1% from its final value, after en
let dev = abs(iref - ifin)
let thr = 0.01 * ifin
meas tran t1 when dev=thr cross=last from=10n to=$&tend
let r = (t1 - 10e-9) * 1e9
echo "RESULT settle_ns = $&r"
* the ring: its period at the end, then its current averaged over whole periods, every 2 ns
meas tran pa when v(p0)=v(p4) rise=1 td=$&tfin
meas tran pb when v(p0)=v(p4) rise=9 td=$&tfin
let tper = (pb - pa) / 8
let r = 1e-9 / tper
echo "RESULT fring_ghz = $&r"
let iri = i(vr)
let tw = 4 * tper
let a = tend - tw
meas tran ir avg iri from=$&a to=$&tend
let r = ir * 1e3
echo "RESULT iring_d512_ma = $&r"
let ts = 10e-9
let k = 0
while k < 240
  let a = 10e-9 + k * 2e-9
  let b = a + tw
  meas tran iw avg iri from=$&a to=$&b
  if abs(iw - ir) > 0.01 * ir
    let ts = b
  end
  let k = k + 1
end
let r = (ts - 10e-9) * 1e9
echo "RESULT settle_iring_ns = $&r"
* supply: the bias's own branch (NP2) plus Iref, which flows from vdd through the DAC's diode
let r = (-ipb + ifin) * 1e6
echo "RESULT bias_supply_ua = $&r"
let r = -idd * 1e3
echo "RESULT dac_ring_supply_ma_d512 = $&r"
* on from the operating point (as the loop's runs start): en held high
alter venop dc = $&vddv
op
let r = i(vmi) * 1e6
echo "RESULT iref_op_ua = $&r"
rusage time accept
echo "RESULT done = 1"
.endc
