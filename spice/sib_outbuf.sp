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
