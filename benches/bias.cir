* bias: sib_bias with the fine DAC whose diode at ibias closes its loop (code 512, into
* the stand-in ring load of 250 ohm and 500 fF).  en rises at 10 ns from off; Iref through the meter vmi;
* settle_ns for Iref and settle_iring_ns for the ring current (to 1%, against the 200 ns limit).
.param ten = 10n
vdd   vdd  0 {vdd}
vddb  vddb 0 {vdd}
ven   en0  0 pwl(0 0 {ten} 0 {ten+20p} {vdd})
venop en   en0 0
xb    vddb 0 en ibm sib_bias
vmi   ibias ibm 0
vhi   hi 0 {vdd}
vlo   lo 0 0
xd    vdd 0 ibias en lo lo lo lo lo lo lo lo lo hi vring sib_finedac
vr    vring vload 0
rload vload 0 {250*res_scale}
cload vload 0 {500f*cap_scale}
.options method=trap abstol=1e-10 rshunt=1e8
.control
op
let vddv = v(vdd)
set vddv = "$&vddv"
tran 10p 300n 0 20p
let iref = i(vmi)
meas tran ioff avg iref from=8n to=9.5n
meas tran ifin avg iref from=290n to=300n
meas tran ipb avg i(vddb) from=290n to=300n
meas tran iring avg i(vr) from=290n to=300n
meas tran idd avg i(vdd) from=290n to=300n
let r = ifin*1e6
echo "RESULT iref_ua = $&r"
let r = ioff*1e9
echo "RESULT iref_off_na = $&r"
* settling: last time Iref is more than 1% from its final value, after en
let dev = abs(iref - ifin)
let thr = 0.01*ifin
meas tran t1 when dev=thr cross=last from=10n to=300n
let r = (t1 - 10e-9)*1e9
echo "RESULT settle_ns = $&r"
* the ring current too: it settles through the DAC's cascode bias (vcas and its decoupling)
let iri = i(vr)
let devr = abs(iri - iring)
let thrr = 0.01*iring
meas tran t2 when devr=thrr cross=last from=10n to=300n
let r = (t2 - 10e-9)*1e9
echo "RESULT settle_iring_ns = $&r"
* supply: the bias's own branch (NP2) plus Iref, which flows from vdd through the DAC diode
let r = (-ipb + ifin)*1e6
echo "RESULT bias_supply_ua = $&r"
let r = -idd*1e3
echo "RESULT dac_supply_ma_d512 = $&r"
let r = iring*1e3
echo "RESULT iring_d512_ma = $&r"
* on from the operating point: en held high, no start-up transient
alter venop dc = $vddv
op
let r = i(vmi)*1e6
echo "RESULT iref_op_ua = $&r"
rusage time accept
echo "RESULT done = 1"
.endc
