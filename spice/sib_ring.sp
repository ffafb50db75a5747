.subckt sib_ring vdd vss vring inj injb b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7

* ---- ring core. slvt so that the ring carries 2.0-2.64 mA at a low vring (DAC
* headroom at ss); l=42n against flicker; 192 fins: vring ~0.4 V at tt near 4 GHz.
* stage 0: p3 -> p0, p7 -> p4
Nmp0 p0 p3 vring vdd pmos_slvt nfin=192 l=42n
Nmn0 p0 p3 vss vss nmos_slvt nfin=192 l=42n
Nmp4 p4 p7 vring vdd pmos_slvt nfin=192 l=42n
Nmn4 p4 p7 vss vss nmos_slvt nfin=192 l=42n
* stage 1: p4 -> p1, p0 -> p5
Nmp1 p1 p4 vring vdd pmos_slvt nfin=192 l=42n
Nmn1 p1 p4 vss vss nmos_slvt nfin=192 l=42n
Nmp5 p5 p0 vring vdd pmos_slvt nfin=192 l=42n
Nmn5 p5 p0 vss vss nmos_slvt nfin=192 l=42n
* stage 2: p5 -> p2, p1 -> p6
Nmp2 p2 p5 vring vdd pmos_slvt nfin=192 l=42n
Nmn2 p2 p5 vss vss nmos_slvt nfin=192 l=42n
Nmp6 p6 p1 vring vdd pmos_slvt nfin=192 l=42n
Nmn6 p6 p1 vss vss nmos_slvt nfin=192 l=42n
* stage 3: p6 -> p3, p2 -> p7
Nmp3 p3 p6 vring vdd pmos_slvt nfin=192 l=42n
Nmn3 p3 p6 vss vss nmos_slvt nfin=192 l=42n
Nmp7 p7 p2 vring vdd pmos_slvt nfin=192 l=42n
Nmn7 p7 p2 vss vss nmos_slvt nfin=192 l=42n

* ---- cross-coupled pairs: one third of the main inverters, enough to hold the pair
* in antiphase without slowing the ring much
Nxp0 p0 p4 vring vdd pmos_slvt nfin=64 l=42n
Nxn0 p0 p4 vss vss nmos_slvt nfin=64 l=42n
Nxp4 p4 p0 vring vdd pmos_slvt nfin=64 l=42n
Nxn4 p4 p0 vss vss nmos_slvt nfin=64 l=42n
Nxp1 p1 p5 vring vdd pmos_slvt nfin=64 l=42n
Nxn1 p1 p5 vss vss nmos_slvt nfin=64 l=42n
Nxp5 p5 p1 vring vdd pmos_slvt nfin=64 l=42n
Nxn5 p5 p1 vss vss nmos_slvt nfin=64 l=42n
Nxp2 p2 p6 vring vdd pmos_slvt nfin=64 l=42n
Nxn2 p2 p6 vss vss nmos_slvt nfin=64 l=42n
Nxp6 p6 p2 vring vdd pmos_slvt nfin=64 l=42n
Nxn6 p6 p2 vss vss nmos_slvt nfin=64 l=42n
Nxp3 p3 p7 vring vdd pmos_slvt nfin=64 l=42n
Nxn3 p3 p7 vss vss nmos_slvt nfin=64 l=42n
Nxp7 p7 p3 vring vdd pmos_slvt nfin=64 l=42n
Nxn7 p7 p3 vss vss nmos_slvt nfin=64 l=42n

* ---- injection: p_s -> pulse switch -> mi_s -> qualifier (gate p_(s+6)) -> p_(s+4); the
* qualifier passes only p0's rising crossing. Stages 1-3: the same branch, pulse gate on vss.
Nip0 p0 inj mi0 vss nmos_slvt nfin=72 l=21n   $ pulse switch; sets beta with the 27 ps pulse
Niq0 mi0 p6 p4 vss nmos_slvt nfin=144 l=21n   $ qualifier: gate only reaches vring, so twice the switch
Nip1 p1 vss mi1 vss nmos_slvt nfin=72 l=21n   $ dummy of Nip0: equal diffusion load on p1
Niq1 mi1 p7 p5 vss nmos_slvt nfin=144 l=21n   $ dummy of Niq0
Nip2 p2 vss mi2 vss nmos_slvt nfin=72 l=21n   $ dummy of Nip0
Niq2 mi2 p0 p6 vss nmos_slvt nfin=144 l=21n   $ dummy of Niq0
Nip3 p3 vss mi3 vss nmos_slvt nfin=72 l=21n   $ dummy of Nip0
Niq3 mi3 p1 p7 vss nmos_slvt nfin=144 l=21n   $ dummy of Niq0
Cmi0 mi0 vss {0.15f*wire_scale}
Cmi1 mi1 vss {0.15f*wire_scale}
Cmi2 mi2 vss {0.15f*wire_scale}
Cmi3 mi3 vss {0.15f*wire_scale}
* never-on mirror branch of each stage: p_(s+4) -> switch -> mi_(s+4) -> qualifier (gate p_(s+2))
* -> p_s, the same devices turned by half a period, so every phase carries one switch diffusion,
* one qualifier diffusion and one qualifier gate
Nip4 p4 vss mi4 vss nmos_slvt nfin=72 l=21n   $ dummy of Nip0 on p4
Niq4 mi4 p2 p0 vss nmos_slvt nfin=144 l=21n   $ dummy of Niq0: gate load on p2
Nip5 p5 vss mi5 vss nmos_slvt nfin=72 l=21n   $ dummy of Nip0
Niq5 mi5 p3 p1 vss nmos_slvt nfin=144 l=21n   $ dummy of Niq0
Nip6 p6 vss mi6 vss nmos_slvt nfin=72 l=21n   $ dummy of Nip0
Niq6 mi6 p4 p2 vss nmos_slvt nfin=144 l=21n   $ dummy of Niq0
Nip7 p7 vss mi7 vss nmos_slvt nfin=72 l=21n   $ dummy of Nip0
Niq7 mi7 p5 p3 vss nmos_slvt nfin=144 l=21n   $ dummy of Niq0
Cmi4 mi4 vss {0.15f*wire_scale}
Cmi5 mi5 vss {0.15f*wire_scale}
Cmi6 mi6 vss {0.15f*wire_scale}
Cmi7 mi7 vss {0.15f*wire_scale}

* ---- fixed node capacitance: sets the top band with the devices' own load. Gate
* capacitance, not ideal capacitors: it follows the devices (about -20% at ss, +30% at ff),
* which cancels their speed and the bias current's spread; ideal capacitors added theirs.
* l=56n: spreads -22%/+35%, a little more than at 42n, so that the node's total keeps its
* spread with the weaker-spreading qualifier and buffer gates beside it
Nmf0 vdd p0 vdd vdd pmos_slvt nfin=4 m=89 l=56n  $ 47.6 fF at tt: PMOS gate, inverted over the whole swing
Nmf1 vdd p1 vdd vdd pmos_slvt nfin=4 m=89 l=56n
Nmf2 vdd p2 vdd vdd pmos_slvt nfin=4 m=89 l=56n
Nmf3 vdd p3 vdd vdd pmos_slvt nfin=4 m=89 l=56n
Nmf4 vdd p4 vdd vdd pmos_slvt nfin=4 m=89 l=56n
Nmf5 vdd p5 vdd vdd pmos_slvt nfin=4 m=89 l=56n
Nmf6 vdd p6 vdd vdd pmos_slvt nfin=4 m=89 l=56n
Nmf7 vdd p7 vdd vdd pmos_slvt nfin=4 m=89 l=56n

* ---- bit inverters (vdd): bb_i high turns bank element i on when b_i = 0; minimum
* size, they only charge 32 switch gates at a band change
Nbp0 bb0 b0 vdd vdd pmos_rvt nfin=2 l=21n
Nbn0 bb0 b0 vss vss nmos_rvt nfin=2 l=21n
Nbp1 bb1 b1 vdd vdd pmos_rvt nfin=2 l=21n
Nbn1 bb1 b1 vss vss nmos_rvt nfin=2 l=21n
Nbp2 bb2 b2 vdd vdd pmos_rvt nfin=2 l=21n
Nbn2 bb2 b2 vss vss nmos_rvt nfin=2 l=21n
Nbp3 bb3 b3 vdd vdd pmos_rvt nfin=2 l=21n
Nbn3 bb3 b3 vss vss nmos_rvt nfin=2 l=21n
Cbb0 bb0 vss {0.15f*wire_scale}
Cbb1 bb1 vss {0.15f*wire_scale}
Cbb2 bb2 vss {0.15f*wire_scale}
Cbb3 bb3 vss {0.15f*wire_scale}

* ---- band bank: switch k-i on node p_k for bit i into a PMOS gate capacitor (as the
* fixed capacitance); weights graded 1 : 2.06 : 4.26 : 8.79 so that each bit's worst
* step is about 6% of the node; slvt switch with its gate at vdd passes the node's whole
* swing (0..vring); fins scale with the weight: the same switch RC in every element
Ns00 p0 bb0 x00 vss nmos_slvt nfin=3 l=21n
Ns01 p0 bb1 x01 vss nmos_slvt nfin=6 l=21n
Ns02 p0 bb2 x02 vss nmos_slvt nfin=13 l=21n
Ns03 p0 bb3 x03 vss nmos_slvt nfin=27 l=21n
Nmb00 vdd x00 vdd vdd pmos_slvt nfin=4 m=17 l=42n  $ 7.2 fF at tt
Nmb01 vdd x01 vdd vdd pmos_slvt nfin=4 m=35 l=42n  $ 14.9 fF at tt
Nmb02 vdd x02 vdd vdd pmos_slvt nfin=4 m=73 l=42n  $ 30.6 fF at tt
Nmb03 vdd x03 vdd vdd pmos_slvt nfin=4 m=150 l=42n  $ 63.2 fF at tt
Cx00 x00 vss {0.15f*wire_scale}
Cx01 x01 vss {0.15f*wire_scale}
Cx02 x02 vss {0.15f*wire_scale}
Cx03 x03 vss {0.15f*wire_scale}
Ns10 p1 bb0 x10 vss nmos_slvt nfin=3 l=21n
Ns11 p1 bb1 x11 vss nmos_slvt nfin=6 l=21n
Ns12 p1 bb2 x12 vss nmos_slvt nfin=13 l=21n
Ns13 p1 bb3 x13 vss nmos_slvt nfin=27 l=21n
Nmb10 vdd x10 vdd vdd pmos_slvt nfin=4 m=17 l=42n
Nmb11 vdd x11 vdd vdd pmos_slvt nfin=4 m=35 l=42n
Nmb12 vdd x12 vdd vdd pmos_slvt nfin=4 m=73 l=42n
Nmb13 vdd x13 vdd vdd pmos_slvt nfin=4 m=150 l=42n
Cx10 x10 vss {0.15f*wire_scale}
Cx11 x11 vss {0.15f*wire_scale}
Cx12 x12 vss {0.15f*wire_scale}
Cx13 x13 vss {0.15f*wire_scale}
Ns20 p2 bb0 x20 vss nmos_slvt nfin=3 l=21n
Ns21 p2 bb1 x21 vss nmos_slvt nfin=6 l=21n
Ns22 p2 bb2 x22 vss nmos_slvt nfin=13 l=21n
Ns23 p2 bb3 x23 vss nmos_slvt nfin=27 l=21n
Nmb20 vdd x20 vdd vdd pmos_slvt nfin=4 m=17 l=42n
Nmb21 vdd x21 vdd vdd pmos_slvt nfin=4 m=35 l=42n
Nmb22 vdd x22 vdd vdd pmos_slvt nfin=4 m=73 l=42n
Nmb23 vdd x23 vdd vdd pmos_slvt nfin=4 m=150 l=42n
Cx20 x20 vss {0.15f*wire_scale}
Cx21 x21 vss {0.15f*wire_scale}
Cx22 x22 vss {0.15f*wire_scale}
Cx23 x23 vss {0.15f*wire_scale}
Ns30 p3 bb0 x30 vss nmos_slvt nfin=3 l=21n
Ns31 p3 bb1 x31 vss nmos_slvt nfin=6 l=21n
Ns32 p3 bb2 x32 vss nmos_slvt nfin=13 l=21n
Ns33 p3 bb3 x33 vss nmos_slvt nfin=27 l=21n
Nmb30 vdd x30 vdd vdd pmos_slvt nfin=4 m=17 l=42n
Nmb31 vdd x31 vdd vdd pmos_slvt nfin=4 m=35 l=42n
Nmb32 vdd x32 vdd vdd pmos_slvt nfin=4 m=73 l=42n
Nmb33 vdd x33 vdd vdd pmos_slvt nfin=4 m=150 l=42n
Cx30 x30 vss {0.15f*wire_scale}
Cx31 x31 vss {0.15f*wire_scale}
Cx32 x32 vss {0.15f*wire_scale}
Cx33 x33 vss {0.15f*wire_scale}
Ns40 p4 bb0 x40 vss nmos_slvt nfin=3 l=21n
Ns41 p4 bb1 x41 vss nmos_slvt nfin=6 l=21n
Ns42 p4 bb2 x42 vss nmos_slvt nfin=13 l=21n
Ns43 p4 bb3 x43 vss nmos_slvt nfin=27 l=21n
Nmb40 vdd x40 vdd vdd pmos_slvt nfin=4 m=17 l=42n
Nmb41 vdd x41 vdd vdd pmos_slvt nfin=4 m=35 l=42n
Nmb42 vdd x42 vdd vdd pmos_slvt nfin=4 m=73 l=42n
Nmb43 vdd x43 vdd vdd pmos_slvt nfin=4 m=150 l=42n
Cx40 x40 vss {0.15f*wire_scale}
Cx41 x41 vss {0.15f*wire_scale}
Cx42 x42 vss {0.15f*wire_scale}
Cx43 x43 vss {0.15f*wire_scale}
Ns50 p5 bb0 x50 vss nmos_slvt nfin=3 l=21n
Ns51 p5 bb1 x51 vss nmos_slvt nfin=6 l=21n
Ns52 p5 bb2 x52 vss nmos_slvt nfin=13 l=21n
Ns53 p5 bb3 x53 vss nmos_slvt nfin=27 l=21n
Nmb50 vdd x50 vdd vdd pmos_slvt nfin=4 m=17 l=42n
Nmb51 vdd x51 vdd vdd pmos_slvt nfin=4 m=35 l=42n
Nmb52 vdd x52 vdd vdd pmos_slvt nfin=4 m=73 l=42n
Nmb53 vdd x53 vdd vdd pmos_slvt nfin=4 m=150 l=42n
Cx50 x50 vss {0.15f*wire_scale}
Cx51 x51 vss {0.15f*wire_scale}
Cx52 x52 vss {0.15f*wire_scale}
Cx53 x53 vss {0.15f*wire_scale}
Ns60 p6 bb0 x60 vss nmos_slvt nfin=3 l=21n
Ns61 p6 bb1 x61 vss nmos_slvt nfin=6 l=21n
Ns62 p6 bb2 x62 vss nmos_slvt nfin=13 l=21n
Ns63 p6 bb3 x63 vss nmos_slvt nfin=27 l=21n
Nmb60 vdd x60 vdd vdd pmos_slvt nfin=4 m=17 l=42n
Nmb61 vdd x61 vdd vdd pmos_slvt nfin=4 m=35 l=42n
Nmb62 vdd x62 vdd vdd pmos_slvt nfin=4 m=73 l=42n
Nmb63 vdd x63 vdd vdd pmos_slvt nfin=4 m=150 l=42n
Cx60 x60 vss {0.15f*wire_scale}
Cx61 x61 vss {0.15f*wire_scale}
Cx62 x62 vss {0.15f*wire_scale}
Cx63 x63 vss {0.15f*wire_scale}
Ns70 p7 bb0 x70 vss nmos_slvt nfin=3 l=21n
Ns71 p7 bb1 x71 vss nmos_slvt nfin=6 l=21n
Ns72 p7 bb2 x72 vss nmos_slvt nfin=13 l=21n
Ns73 p7 bb3 x73 vss nmos_slvt nfin=27 l=21n
Nmb70 vdd x70 vdd vdd pmos_slvt nfin=4 m=17 l=42n
Nmb71 vdd x71 vdd vdd pmos_slvt nfin=4 m=35 l=42n
Nmb72 vdd x72 vdd vdd pmos_slvt nfin=4 m=73 l=42n
Nmb73 vdd x73 vdd vdd pmos_slvt nfin=4 m=150 l=42n
Cx70 x70 vss {0.15f*wire_scale}
Cx71 x71 vss {0.15f*wire_scale}
Cx72 x72 vss {0.15f*wire_scale}
Cx73 x73 vss {0.15f*wire_scale}

* ---- vring decoupling: keeps vring steady through an injection pulse; with the
* ring's ~180 ohm (dV/dI) it sets a 0.2 ns pole for the DAC's steps
Cdec vring vss {1p*cap_scale}
.ends sib_ring
