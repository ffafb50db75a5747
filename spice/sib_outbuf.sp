.subckt sib_outbuf vdd vss in out tap
* first stage of the output path, sized for mismatch (threshold sigma 15 mV/sqrt(fins))
N1 a in vdd vdd pmos_rvt nfin=12 l=21n  $ rvt: low leak at in = vring; 12 against 36: threshold near vring/2 (215 mV of 420 at ss)
N2 a in vss vss nmos_slvt nfin=36 l=21n  $ slvt: times ck's rising edge from a 0.4 V gate; 36 fins: 0.19 ps a sigma
* output driver
N3 out a vdd vdd pmos_lvt nfin=16 l=21n  $ lvt: a's fast fall, not N3's threshold, sets the rise; ~9 ps (20-80) into 8.5 fF at tt
N4 out a vss vss nmos_lvt nfin=12 l=21n  $ 12 fins: fall matched to N3's rise
* tap: the inverted phase for the divider/counter, ~4.5 fF
N5 tap in vdd vdd pmos_rvt nfin=3 l=21n  $ 3 fins: full swing into ~4.5 fF at 4.75 GHz at ss; rise matched to N6
N6 tap in vss vss nmos_slvt nfin=2 l=21n  $ matched to N5
* wire load on the internal net
Ca a vss {0.15f*wire_scale}
.ends
