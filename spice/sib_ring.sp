* sib_ring - four-stage pseudo-differential ring oscillator, current-fed from vring.
*
* Stage s (s = 0..3) drives (p_s, p_(s+4)); p_k lags p0 by k*45 deg, p_(k+4) is the
* complement of p_k. Main inverters: p_(s+3) -> p_s and p_(s+7) -> p_(s+4); the loop
* crosses once (stage 0 takes p3/p7). A weaker cross-coupled inverter pair per stage
* holds p_s and p_(s+4) in antiphase. All ring inverters draw from vring, which the
* fine DAC feeds with I_ring = 2.0 .. 2.64 mA; the frequency then goes as
* I / (8 * vring * C_node), so vring is set by the devices' strength at that current
* (about 0.4 V at tt, 0.45-0.48 V at ss: headroom for the DAC's source at 0.665 V).
*
* Band bank (every node identical): four NMOS switches, each to an ideal capacitor,
* ON when its bit is 0 (band 0 = all on = lowest frequency). Weights are graded so that
* the worst step of each bit is the same share of the node capacitance (about 6%):
* w_i = (r*F + sum of the lower weights) / (1 - r), r = 0.06, F = the fixed node
* capacitance, giving 1 : 2.06 : 4.26 : 8.79 (near-geometric under the code).
*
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
Nip0 p0 inj mi0 vss nmos_slvt nfin=72 l=21n   $ pulse switch; 72 fins with the 27 ps pulse: beta 0.5-0.75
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
* qualifier gates load p6, p7, p0, p1; p2..p5 get an equal stand-in (not yet fitted)
Cqm2 p2 vss {1.5f*cap_scale}
Cqm3 p3 vss {1.5f*cap_scale}
Cqm4 p4 vss {1.5f*cap_scale}
Cqm5 p5 vss {1.5f*cap_scale}

* ---- fixed node capacitance: sets the top band with the devices' own load
Cf0 p0 vss {53f*cap_scale}
Cf1 p1 vss {53f*cap_scale}
Cf2 p2 vss {53f*cap_scale}
Cf3 p3 vss {53f*cap_scale}
Cf4 p4 vss {53f*cap_scale}
Cf5 p5 vss {53f*cap_scale}
Cf6 p6 vss {53f*cap_scale}
Cf7 p7 vss {53f*cap_scale}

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

* ---- band bank: switch k-i on node p_k for bit i; slvt switch with its gate at vdd
* passes the node's whole swing (0..vring); fins scale with the weight so every
* element has the same switch RC (a few ps against a 30 ps stage delay)
Ns00 p0 bb0 x00 vss nmos_slvt nfin=3 l=21n
Ns01 p0 bb1 x01 vss nmos_slvt nfin=6 l=21n
Ns02 p0 bb2 x02 vss nmos_slvt nfin=13 l=21n
Ns03 p0 bb3 x03 vss nmos_slvt nfin=27 l=21n
Cs00 x00 vss {7.2f*cap_scale}
Cs01 x01 vss {14.9f*cap_scale}
Cs02 x02 vss {30.6f*cap_scale}
Cs03 x03 vss {63.2f*cap_scale}
Cx00 x00 vss {0.15f*wire_scale}
Cx01 x01 vss {0.15f*wire_scale}
Cx02 x02 vss {0.15f*wire_scale}
Cx03 x03 vss {0.15f*wire_scale}
Ns10 p1 bb0 x10 vss nmos_slvt nfin=3 l=21n
Ns11 p1 bb1 x11 vss nmos_slvt nfin=6 l=21n
Ns12 p1 bb2 x12 vss nmos_slvt nfin=13 l=21n
Ns13 p1 bb3 x13 vss nmos_slvt nfin=27 l=21n
Cs10 x10 vss {7.2f*cap_scale}
Cs11 x11 vss {14.9f*cap_scale}
Cs12 x12 vss {30.6f*cap_scale}
Cs13 x13 vss {63.2f*cap_scale}
Cx10 x10 vss {0.15f*wire_scale}
Cx11 x11 vss {0.15f*wire_scale}
Cx12 x12 vss {0.15f*wire_scale}
Cx13 x13 vss {0.15f*wire_scale}
Ns20 p2 bb0 x20 vss nmos_slvt nfin=3 l=21n
Ns21 p2 bb1 x21 vss nmos_slvt nfin=6 l=21n
Ns22 p2 bb2 x22 vss nmos_slvt nfin=13 l=21n
Ns23 p2 bb3 x23 vss nmos_slvt nfin=27 l=21n
Cs20 x20 vss {7.2f*cap_scale}
Cs21 x21 vss {14.9f*cap_scale}
Cs22 x22 vss {30.6f*cap_scale}
Cs23 x23 vss {63.2f*cap_scale}
Cx20 x20 vss {0.15f*wire_scale}
Cx21 x21 vss {0.15f*wire_scale}
Cx22 x22 vss {0.15f*wire_scale}
Cx23 x23 vss {0.15f*wire_scale}
Ns30 p3 bb0 x30 vss nmos_slvt nfin=3 l=21n
Ns31 p3 bb1 x31 vss nmos_slvt nfin=6 l=21n
Ns32 p3 bb2 x32 vss nmos_slvt nfin=13 l=21n
Ns33 p3 bb3 x33 vss nmos_slvt nfin=27 l=21n
Cs30 x30 vss {7.2f*cap_scale}
Cs31 x31 vss {14.9f*cap_scale}
Cs32 x32 vss {30.6f*cap_scale}
Cs33 x33 vss {63.2f*cap_scale}
Cx30 x30 vss {0.15f*wire_scale}
Cx31 x31 vss {0.15f*wire_scale}
Cx32 x32 vss {0.15f*wire_scale}
Cx33 x33 vss {0.15f*wire_scale}
Ns40 p4 bb0 x40 vss nmos_slvt nfin=3 l=21n
Ns41 p4 bb1 x41 vss nmos_slvt nfin=6 l=21n
Ns42 p4 bb2 x42 vss nmos_slvt nfin=13 l=21n
Ns43 p4 bb3 x43 vss nmos_slvt nfin=27 l=21n
Cs40 x40 vss {7.2f*cap_scale}
Cs41 x41 vss {14.9f*cap_scale}
Cs42 x42 vss {30.6f*cap_scale}
Cs43 x43 vss {63.2f*cap_scale}
Cx40 x40 vss {0.15f*wire_scale}
Cx41 x41 vss {0.15f*wire_scale}
Cx42 x42 vss {0.15f*wire_scale}
Cx43 x43 vss {0.15f*wire_scale}
Ns50 p5 bb0 x50 vss nmos_slvt nfin=3 l=21n
Ns51 p5 bb1 x51 vss nmos_slvt nfin=6 l=21n
Ns52 p5 bb2 x52 vss nmos_slvt nfin=13 l=21n
Ns53 p5 bb3 x53 vss nmos_slvt nfin=27 l=21n
Cs50 x50 vss {7.2f*cap_scale}
Cs51 x51 vss {14.9f*cap_scale}
Cs52 x52 vss {30.6f*cap_scale}
Cs53 x53 vss {63.2f*cap_scale}
Cx50 x50 vss {0.15f*wire_scale}
Cx51 x51 vss {0.15f*wire_scale}
Cx52 x52 vss {0.15f*wire_scale}
Cx53 x53 vss {0.15f*wire_scale}
Ns60 p6 bb0 x60 vss nmos_slvt nfin=3 l=21n
Ns61 p6 bb1 x61 vss nmos_slvt nfin=6 l=21n
Ns62 p6 bb2 x62 vss nmos_slvt nfin=13 l=21n
Ns63 p6 bb3 x63 vss nmos_slvt nfin=27 l=21n
Cs60 x60 vss {7.2f*cap_scale}
Cs61 x61 vss {14.9f*cap_scale}
Cs62 x62 vss {30.6f*cap_scale}
Cs63 x63 vss {63.2f*cap_scale}
Cx60 x60 vss {0.15f*wire_scale}
Cx61 x61 vss {0.15f*wire_scale}
Cx62 x62 vss {0.15f*wire_scale}
Cx63 x63 vss {0.15f*wire_scale}
Ns70 p7 bb0 x70 vss nmos_slvt nfin=3 l=21n
Ns71 p7 bb1 x71 vss nmos_slvt nfin=6 l=21n
Ns72 p7 bb2 x72 vss nmos_slvt nfin=13 l=21n
Ns73 p7 bb3 x73 vss nmos_slvt nfin=27 l=21n
Cs70 x70 vss {7.2f*cap_scale}
Cs71 x71 vss {14.9f*cap_scale}
Cs72 x72 vss {30.6f*cap_scale}
Cs73 x73 vss {63.2f*cap_scale}
Cx70 x70 vss {0.15f*wire_scale}
Cx71 x71 vss {0.15f*wire_scale}
Cx72 x72 vss {0.15f*wire_scale}
Cx73 x73 vss {0.15f*wire_scale}

* ---- vring decoupling: keeps vring steady through an injection pulse; with the
* ring's ~180 ohm (dV/dI) it sets a 0.2 ns pole for the DAC's steps
Cdec vring vss {1p*cap_scale}
.ends sib_ring
