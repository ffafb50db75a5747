* sib_outbuf - output buffer and tap for one ring phase.
* in swings 0..vring (0.45-0.65 V over corners, crossing near vring/2); out and tap swing 0..vdd.
* out = in, two inverters, drives the PHY's 8 fF + 0.5 fF wire. tap = not in, one small inverter
* beside the buffer's first stage, so the tap's load (divider or counter) does not move out's timing.
* The input inverters are skewed to switch near vring/2: a strong slvt nmos (its gate sees only
* 0..vring) against a rvt pmos. With in at vring the pmos keeps vdd - vring = 0.05-0.25 V of
* source-gate voltage: rvt holds the leak to ~0.03 uA a buffer at tt (2 uA at worst: ff, in at 0.45 V).
.subckt sib_outbuf vdd vss in out tap
* first stage of the output path
N1 a in vdd vdd pmos_rvt nfin=2 l=21n  $ rvt, weaker than N2: threshold near vring/2, low leak at in = vring; 2 fins: mismatch ~1 ps an edge
N2 a in vss vss nmos_slvt nfin=2 l=21n  $ slvt: full drive from a 0.55 V gate; 2 fins drive the 11-fin driver in ~15 ps
* output driver
N3 out a vdd vdd pmos_rvt nfin=6 l=21n  $ 6 fins: rise matched to N4 at ss, where the pmos is weakest
N4 out a vss vss nmos_rvt nfin=5 l=21n  $ 5 fins: ~25 ps fall (20-80) into 8.5 fF at tt
* tap: the inverted phase for the divider/counter, ~4.5 fF
N5 tap in vdd vdd pmos_rvt nfin=3 l=21n  $ 3 fins: full swing into ~4.5 fF at 4.75 GHz at ss; rise matched to N6
N6 tap in vss vss nmos_slvt nfin=2 l=21n  $ matched to N5
* wire load on the internal net
Ca a vss {0.15f*wire_scale}
.ends
