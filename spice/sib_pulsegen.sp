.subckt sib_pulsegen vdd vss ref win en t0 t1 t2 t3 t4 t5 inj injb strobe

* --- reference buffer, shared by the latch clock, the pulse path and the strobe
Nrb_n rb ref vss vss nmos_rvt nfin=3 l=21n   $ 3 fins: latch clock, pulse delay, strobe driver; small load on ref
Nrb_p rb ref vdd vdd pmos_rvt nfin=3 l=21n
* --- pulse path delay: rb -> pa -> rp, about 21 ps at tt, puts the pulse's zero-pull point on
*     the strobe's code 32 (the threshold at code 32 lay 8 ps after it with the 50 ps pulse)
Npa_n pa rb vss vss nmos_rvt nfin=1 l=21n    $ 1 fin into rp's 20 fins of gate: the slow stage
Npa_p pa rb vdd vdd pmos_rvt nfin=1 l=21n
Nrp_n rp pa vss vss nmos_rvt nfin=10 l=21n   $ 10 fins: its gate sets pa's delay; drives rd and n2 sharply
Nrp_p rp pa vdd vdd pmos_rvt nfin=10 l=21n
Nrd_n rd rp vss vss nmos_rvt nfin=4 l=21n    $ 4 fins: rd drives the NAND3 (20 fins of gate)
Nrd_p rd rp vdd vdd pmos_rvt nfin=4 l=21n

* --- latch: clocked NAND(win, en), transparent while ref is low (pmos on ref, nmos on rb);
*     clock devices next to xl so a late win edge cannot couple through a closed latch
Npw pu win vdd vdd pmos_rvt nfin=2 l=21n     $ 2 fins: overpowers the weak keeper nmos
Npe pu en vdd vdd pmos_rvt nfin=2 l=21n
Npc xl ref pu vdd pmos_rvt nfin=2 l=21n      $ clock pmos, off once ref is high
Nnc xl rb nd1 vss nmos_rvt nfin=3 l=21n      $ clock nmos, off once rb is low; 3 fins: 3-stack must beat the keeper pmos
Nnw nd1 win nd2 vss nmos_rvt nfin=3 l=21n
Nne nd2 en vss vss nmos_rvt nfin=3 l=21n
Nq_n q xl vss vss nmos_rvt nfin=1 l=21n      $ q = win.en held; 1 fin: light load on xl, drives one NAND input
Nq_p q xl vdd vdd pmos_rvt nfin=1 l=21n
Nk_n xl q vss vss nmos_rvt nfin=1 l=42n      $ keeper, weak (long channel): regenerates xl after the latch closes
Nk_p xl q vdd vdd pmos_rvt nfin=1 l=42n

* --- pulse-width line: rp -> n2 -> rddb, about 23 ps after rd at tt (gate load, no ideal C)
Nd2_n n2 rp vss vss nmos_rvt nfin=1 l=21n    $ 1 fin: slow stage, sets most of the width
Nd2_p n2 rp vdd vdd pmos_rvt nfin=1 l=21n
Nd3_n rddb n2 vss vss nmos_rvt nfin=10 l=21n $ 10 fins of gate on n2: pulse 32 ps at ss, 23 at tt, 18 at ff (12 fins, 37 ps at ss: 5.8 ps DJ)
Nd3_p rddb n2 vdd vdd pmos_rvt nfin=10 l=21n

* --- pulse gate: x = NAND(q, rd, rddb), low during the pulse; rd (the last to arrive) next to x
Nx_pq x q vdd vdd pmos_rvt nfin=6 l=21n       $ 6 fins: x drives the inj driver and, through the pass gate, injb
Nx_pr x rd vdd vdd pmos_rvt nfin=6 l=21n
Nx_pd x rddb vdd vdd pmos_rvt nfin=6 l=21n
Nx_nr x rd nx1 vss nmos_rvt nfin=14 l=21n     $ 14 fins: 3-stack pull-down, the pulse's leading edge
Nx_nq nx1 q nx2 vss nmos_rvt nfin=14 l=21n
Nx_nd nx2 rddb vss vss nmos_rvt nfin=14 l=21n
* --- outputs: inj = not x; injb = x through an always-on pass gate, whose RC delay matches the
*     inverter's so that inj and injb switch together (an inverter there would add a whole stage)
Ni_n inj x vss vss nmos_rvt nfin=12 l=21n     $ 12 fins: 4.5 fF injection gates
Ni_p inj x vdd vdd pmos_rvt nfin=12 l=21n
Ntg_n injb vdd x vss nmos_rvt nfin=5 l=21n    $ pass gate, 5 fins each: its RC into 4.5 fF matches the inj inverter
Ntg_p injb vss x vdd pmos_rvt nfin=5 l=21n

* --- strobe: rb -> s1 (varactor node, rising) -> s2 -> strobe
Ns1_n s1 rb vss vss nmos_rvt nfin=1 l=21n    $ 1 fin: about 0.5 ps per varactor fin
Ns1_p s1 rb vdd vdd pmos_rvt nfin=1 l=21n
Nv0 t0 s1 t0 vdd pmos_rvt nfin=1 l=21n       $ LSB varactor, 1 fin
Nv1 t1 s1 t1 vdd pmos_rvt nfin=2 l=21n
Nv2 t2 s1 t2 vdd pmos_rvt nfin=4 l=21n
Nv3 t3 s1 t3 vdd pmos_rvt nfin=8 l=21n
Nv4 t4 s1 t4 vdd pmos_rvt nfin=16 l=21n
Nv5 t5 s1 t5 vdd pmos_rvt nfin=32 l=21n      $ MSB varactor, 32 fins
Ns2_n s2 s1 vss vss nmos_lvt nfin=3 l=21n  $ skewed low: strong lvt pull-down answers early on the slow s1 rise
Ns2_p s2 s1 vdd vdd pmos_rvt nfin=1 l=21n   $ 1 fin: the falling s1 edge is not timed; light load on s1
Ns3_n strobe s2 vss vss nmos_rvt nfin=2 l=21n  $ 2 fins: strobe's falling edge is not timed
Ns3_p strobe s2 vdd vdd pmos_slvt nfin=6 l=21n $ skewed high: 6 fins low-Vt, the StrongARM clock (3.5 fF)

* --- wire loads on the internal nets
Cw_rb rb vss {0.15f*wire_scale}
Cw_pa pa vss {0.15f*wire_scale}
Cw_rp rp vss {0.15f*wire_scale}
Cw_rd rd vss {0.15f*wire_scale}
Cw_pu pu vss {0.15f*wire_scale}
Cw_xl xl vss {0.15f*wire_scale}
Cw_nd1 nd1 vss {0.15f*wire_scale}
Cw_nd2 nd2 vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_rddb rddb vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_nx1 nx1 vss {0.15f*wire_scale}
Cw_nx2 nx2 vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
.ends sib_pulsegen
