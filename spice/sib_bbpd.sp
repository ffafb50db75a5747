* sib_bbpd - bang-bang phase detector: PMOS-input StrongARM sense amplifier + NOR SR latch.
* Samples the ring's stage-0 pair on the rising edge of strobe: early = 1 when inp (p0) > inn (p4),
* i.e. p0's rising crossing came before the strobe. early is full swing (0..vdd) and holds until
* the next decision. The inputs swing 0..vring (crossing near vring/2 = 0.25-0.3 V), so the input
* pair is PMOS: it keeps about 0.35 V of source-gate drive at that common mode.
* While strobe is low (sb high) the amplifier's outputs o1/o2 are reset
* to vss and the tail is off: no static current. The latch keeps the last decision meanwhile.
* Load on inp/inn: the gate of one 2-fin pmos_lvt (N1, N2), source on tail, drain on x1/x2: about
* 0.045 fF while strobe is low (tail near 0.1 V, device off) and 0.11 fF while strobe is high (tail at
* vdd). A dummy for the other phases: pmos_lvt nfin=2 l=21n, gate on the phase, source and drain on
* strobe, bulk vdd - it gives the same two values and the same common-mode kick at the strobe edge.
.subckt sib_bbpd vdd vss strobe inp inn early
* strobe inverter: sb turns the tail on and releases the resets on strobe's rising edge
Nsbp sb strobe vdd vdd pmos_rvt nfin=2 l=21n  $ fast sb fall: the tail opens ~5 ps after strobe
Nsbn sb strobe vss vss nmos_rvt nfin=2 l=21n  $ drives the tail and the two reset gates
* tail switch
Ntail tail sb vdd vdd pmos_lvt nfin=4 l=21n  $ 2x the pair's fins: small drop, quick integration
* input pair (the only devices on p0/p4; the dummies on p1-p3, p5-p7 copy one of them)
N1 x1 inp tail vdd pmos_lvt nfin=2 l=21n  $ lvt for drive at Vcm 0.28 V; 2 fins: light ring load, mismatch 11 mV sigma
N2 x2 inn tail vdd pmos_lvt nfin=2 l=21n  $ matched to N1
* regenerative pair: pmos stacked on the input pair, nmos to vss
N3 o1 o2 x1 vdd pmos_lvt nfin=2 l=21n  $ as the input pair: stack current not limited here
N4 o2 o1 x2 vdd pmos_lvt nfin=2 l=21n  $ matched to N3
N5 o1 o2 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: completes the latch, light on o1/o2
N6 o2 o1 vss vss nmos_rvt nfin=1 l=21n  $ matched to N5
* output resets while strobe is low (sb high). The stack nodes x1/x2 are not reset: with o1/o2 at 0
* the pmos N3/N4 discharge both to the same level near |Vtp| during the 2 ns reset.
N7 o1 sb vss vss nmos_rvt nfin=1 l=21n  $ output reset: 1 fin clears o1 in < 50 ps
N8 o2 sb vss vss nmos_rvt nfin=1 l=21n  $ matched to N7
* NOR set/reset latch: o2 high (inp > inn) sets early, o1 high resets it; both low (reset) holds.
* After a decision the winner's pull-up runs through its input device, which the moving ring phase
* can turn off: o1/o2 may stall near 0.45 V. The NOR inputs are lvt nmos (threshold ~0.3 V), so a
* stalled winner still flips the latch, and the latch then holds without help from the amplifier.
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
