.subckt sib_bbpd vdd vss strobe inp inn early
* strobe inverter: sb opens the tail and releases the resets
Nsbp sb strobe vdd vdd pmos_rvt nfin=2 l=21n  $ fast sb fall: the tail opens ~5 ps after strobe
Nsbn sb strobe vss vss nmos_rvt nfin=2 l=21n  $ drives the tail and the two reset gates
* tail switch
Ntail tail sb vdd vdd pmos_lvt nfin=4 l=21n  $ 2x the pair's fins: small drop, quick integration
* input pair: pmos, the inputs sit near vring/2; dummies on p1-p3, p5-p7 copy one device
N1 x1 inp tail vdd pmos_lvt nfin=2 l=21n  $ lvt for drive at Vcm 0.28 V; 2 fins: light ring load, mismatch 11 mV sigma
N2 x2 inn tail vdd pmos_lvt nfin=2 l=21n  $ matched to N1
* regenerative pair: pmos stacked on the input pair, nmos to vss
N3 o1 o2 x1 vdd pmos_lvt nfin=2 l=21n  $ as the input pair: stack current not limited here
N4 o2 o1 x2 vdd pmos_lvt nfin=2 l=21n  $ matched to N3
N5 o1 o2 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: completes the latch, light on o1/o2
N6 o2 o1 vss vss nmos_rvt nfin=1 l=21n  $ matched to N5
* output resets while strobe is low; x1/x2 settle alike through N3/N4 in the 2 ns reset
N7 o1 sb vss vss nmos_rvt nfin=1 l=21n  $ output reset: 1 fin clears o1 in < 50 ps
N8 o2 sb vss vss nmos_rvt nfin=1 l=21n  $ matched to N7
* NOR SR latch: o2 sets early, o1 resets it, both low holds; lvt inputs flip on a stalled winner
N9 early o1 vss vss nmos_lvt nfin=1 l=21n  $ reset input: lvt for a low switching threshold
N10 early eb vss vss nmos_rvt nfin=1 l=21n  $ feedback pull-down
N11 early eb ny vdd pmos_rvt nfin=2 l=21n  $ series pull-up, 2 fins against the stack
N12 ny o1 vdd vdd pmos_rvt nfin=2 l=21n  $ series pull-up (o1 side at vdd)
N13 eb o2 vss vss nmos_lvt nfin=1 l=21n  $ set input: lvt, matched to N9
N14 eb early vss vss nmos_rvt nfin=1 l=21n  $ feedback pull-down
N15 eb early nz vdd pmos_rvt nfin=2 l=21n  $ series pull-up
N16 nz o2 vdd vdd pmos_rvt nfin=2 l=21n  $ series pull-up (o2 side at vdd)
* wire loads on the internal nets
Csb sb vss {0.15f*wire_scale}
Ctail tail vss {0.15f*wire_scale}
Cx1 x1 vss {0.15f*wire_scale}
Cx2 x2 vss {0.15f*wire_scale}
Co1 o1 vss {0.15f*wire_scale}
Co2 o2 vss {0.15f*wire_scale}
Ceb eb vss {0.15f*wire_scale}
Cny ny vss {0.15f*wire_scale}
Cnz nz vss {0.15f*wire_scale}
.ends
