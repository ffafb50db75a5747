.subckt sib_counter vdd vss clk p0 p1 p2 p3 p4 p5 p6 p7 ref en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 f0 f1 f2 f3 f4 f5 f6 f7 g0 g1 g2 g3 g4 g5 g6 g7
* --- en inverter and the clear supply vcl (= not clr)
Nie1 enb en vdd vdd pmos_rvt nfin=2 l=21n  $ 2 fins: enb discharges acc at the opening edge (same drive as en at the closing one)
Nie2 enb en vss vss nmos_rvt nfin=2 l=21n  $ 2 fins
Ncl1 vcl clr vdd vdd pmos_rvt nfin=2 l=21n  $ 2 fins: supplies the qb-side pull-ups of bits 1-9 (toggle currents)
Ncl2 vcl clr vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: clr high collapses that supply, every bit falls to q = 1
* --- gate flop: gr = en at the rising ref edge (inverting TSPC on D = enb); gr is 0 at the operating point
Nr1 r_a enb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: 250 MHz, least load on ref
Nr2 r_x ref r_a vdd pmos_rvt nfin=1 l=21n  $ clock: p-latch open while ref low
Nr3 r_x enb vss vss nmos_rvt nfin=1 l=21n  $ x = not d while ref low
Nr4 r_y ref vdd vdd pmos_rvt nfin=1 l=21n  $ precharge y while ref low
Nr5 r_y r_x r_b vss nmos_rvt nfin=2 l=21n  $ 2 fins: y falls fast, gr rises about as soon as it falls at the closing edge
Nr6 r_b ref vss vss nmos_rvt nfin=2 l=21n  $ 2 fins: evaluate on ref high
Nr7 gr r_y vdd vdd pmos_rvt nfin=2 l=21n  $ 2 fins: gr drives the acc and x muxes
Nr8 gr ref r_c vss nmos_rvt nfin=2 l=21n  $ 2 fins: gr holds while ref low (2 ns, far inside the rshunt decay)
Nr9 r_c r_y vss vss nmos_rvt nfin=1 l=21n  $ 1 fin, series with r8: trims the closing capture onto the opening one (measured on the codes, not on acc)
Nig1 grb gr vdd vdd pmos_rvt nfin=2 l=21n  $ 2 fins: grb gates the acc mux and feeds the y latch
Nig2 grb gr vss vss nmos_rvt nfin=2 l=21n  $ 2 fins
Nix1 grx grb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: grx = gr, buffered, so the x mux does not load the capture timing
Nix2 grx grb vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
* --- acc = en xor gr (transmission-gate mux gr ? enb : en): the cells follow the taps from the en change
*     to the gate flop's edge and hold from then on: opening phase through the window, closing phase after it
Na1 acc gr enb vss nmos_rvt nfin=2 l=21n  $ 2 fins: acc drives eight 2-fin access gates; its fall is the capture instant
Na2 acc grb enb vdd pmos_rvt nfin=2 l=21n  $ 2 fins, pmos half of the gate
Na3 acc grb en vss nmos_rvt nfin=1 l=21n  $ 1 fin: closing edge, en is a strong logic output
Na4 acc gr en vdd pmos_rvt nfin=1 l=21n  $ 1 fin
* --- phase cells: cross-coupled 1-fin pair written differentially through 2-fin access from the taps
Nc01 f0 f4 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: weak hold, a 2-fin tap writes through the access device
Nc02 f0 f4 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nc03 f4 f0 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nc04 f4 f0 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nc05 f0 acc p0 vss nmos_rvt nfin=2 l=21n  $ 2 fins: overrides the 1-fin pmos within a few ps
Nc06 f4 acc p4 vss nmos_rvt nfin=2 l=21n  $ 2 fins: differential write, equal load on every tap
Nc11 f1 f5 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nc12 f1 f5 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nc13 f5 f1 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nc14 f5 f1 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nc15 f1 acc p1 vss nmos_rvt nfin=2 l=21n  $ 2 fins
Nc16 f5 acc p5 vss nmos_rvt nfin=2 l=21n  $ 2 fins
Nc21 f2 f6 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nc22 f2 f6 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nc23 f6 f2 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nc24 f6 f2 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nc25 f2 acc p2 vss nmos_rvt nfin=2 l=21n  $ 2 fins
Nc26 f6 acc p6 vss nmos_rvt nfin=2 l=21n  $ 2 fins
Nc31 f3 f7 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nc32 f3 f7 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nc33 f7 f3 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nc34 f7 f3 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nc35 f3 acc p3 vss nmos_rvt nfin=2 l=21n  $ 2 fins
Nc36 f7 acc p7 vss nmos_rvt nfin=2 l=21n  $ 2 fins
* --- y = gr through a latch open while clk is high (C2MOS on clk/p4): a gr edge in the low half waits for the p0 edge
Ny1 y_a grb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: y has half a ring period to settle
Ny2 y p4 y_a vdd pmos_rvt nfin=1 l=21n  $ clock: open while p4 low (clk high)
Ny3 y clk y_b vss nmos_rvt nfin=1 l=21n  $ clock: open while clk high
Ny4 y_b grb vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
* --- x = f1 ? gr : y (transmission gates selected by the captured cell f1/f5 itself)
Nx1 x f1 grx vss nmos_rvt nfin=1 l=21n  $ 1 fin: direct path, next p0 edge at least 3T/8 after the capture
Nx2 x f5 grx vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nx3 x f5 y vss nmos_rvt nfin=1 l=21n  $ 1 fin: latched path, capture in the 3T/8 before a p0 edge or T/8 after it
Nx4 x f1 y vdd pmos_rvt nfin=1 l=21n  $ 1 fin
* --- z: x through a latch open while clk is low (C2MOS), zb = not x held through the clk-high half
Nz1 z_a x vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: settles within the clk-low half
Nz2 zb clk z_a vdd pmos_rvt nfin=1 l=21n  $ clock: open while clk low
Nz3 zb p4 z_b vss nmos_rvt nfin=1 l=21n  $ clock: open while p4 high (clk low)
Nz4 z_b x vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
* --- ck0 = not(p4 or zb or clr): one pulse in each clk-high half with x high at the p0 edge; clr stops it
Nk1 k1 p4 vdd vdd pmos_rvt nfin=2 l=21n  $ 2 fins: ck0 rises with the p4 fall, drives the bit-0 clock (4 gates)
Nk2 k2 zb k1 vdd pmos_rvt nfin=2 l=21n  $ 2 fins, series
Nk3 ck0 clr k2 vdd pmos_rvt nfin=2 l=21n  $ 2 fins, series: clr keeps ck0 low (and the operating point defined)
Nk4 ck0 p4 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nk5 ck0 zb vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nk6 ck0 clr vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
* --- bit 0: positive-edge TSPC toggle on ck0 (to 4.75 GHz from a 9.5 GHz ring), made static by a keeper
Nb01 b0_a q0 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: toggles at half the ring rate
Nb02 b0_x ck0 b0_a vdd pmos_rvt nfin=1 l=21n  $ clock: p-latch open while ck0 low
Nb03 b0_x q0 vss vss nmos_rvt nfin=1 l=21n  $ x = not q0 while ck0 low
Nb04 b0_y ck0 vdd vdd pmos_rvt nfin=1 l=21n  $ precharge y while ck0 low
Nb05 b0_y b0_x b0_b vss nmos_rvt nfin=1 l=21n  $ y falls at the rising edge if x is high
Nb06 b0_b ck0 vss vss nmos_rvt nfin=1 l=21n  $ evaluate on ck0 high
Nb07 q0 b0_y vdd vdd pmos_rvt nfin=1 l=21n  $ q0 = not y while ck0 high
Nb08 q0 ck0 b0_c vss nmos_rvt nfin=2 l=21n  $ 2 fins: pulls q0 low against the keeper
Nb09 b0_c b0_y vss vss nmos_rvt nfin=2 l=21n  $ 2 fins, series
Nb0k q0 q0b vdd vdd pmos_rvt nfin=1 l=42n  $ keeper, 1 fin l=42n (weak): holds q0 high while ck0 sits low (q0 otherwise floats)
Nb0c q0 vcl vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: clear sets q0 = 1 (ck0 held low by clr, no contention)
Nb0i1 q0b q0 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: q0b for the keeper and the bit-1 clock pair
Nb0i2 q0b q0 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
* --- bits 1-9: static toggle cells, each clocked by the pair (c, cb) = (q, qb) of the bit below; it toggles when c falls.
*     State: cross-coupled pair q/qb.  While c is high the passes copy q, qb onto a, b; when c falls they close
*     (c leads cb, the falling side of a pair moves first), cb rises and the stack whose gate holds a 1 pulls
*     its side low.  a, b only steer that one pull: if they leak, the stacks let go and the pair keeps its state.
Np1a q1 q1b vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: state pair, overpowered by a 2-fin stack
Np1b q1 q1b vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: also sinks the next bit's stack current
Np1c q1b q1 vcl vdd pmos_rvt nfin=1 l=21n  $ 1 fin, from vcl: clr removes it, the pair falls to q = 1
Np1d q1b q1 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np1e a1 q0 q1 vss nmos_slvt nfin=1 l=21n  $ slvt pass: a reaches ~0.55 V from q = vdd
Np1f b1 q0 q1b vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np1g q1 q0b m1a vss nmos_rvt nfin=2 l=21n  $ 2 fins: stack top, on while cb high
Np1h q1b q0b m1b vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np1i m1a a1 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins: data at the bottom, so cb does not couple into a
Np1j m1b b1 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np2a q2 q2b vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Np2b q2 q2b vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np2c q2b q2 vcl vdd pmos_rvt nfin=1 l=21n  $ 1 fin, from vcl
Np2d q2b q2 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np2e a2 q1 q2 vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np2f b2 q1 q2b vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np2g q2 q1b m2a vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np2h q2b q1b m2b vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np2i m2a a2 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np2j m2b b2 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np3a q3 q3b vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Np3b q3 q3b vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np3c q3b q3 vcl vdd pmos_rvt nfin=1 l=21n  $ 1 fin, from vcl
Np3d q3b q3 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np3e a3 q2 q3 vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np3f b3 q2 q3b vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np3g q3 q2b m3a vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np3h q3b q2b m3b vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np3i m3a a3 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np3j m3b b3 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np4a q4 q4b vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Np4b q4 q4b vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np4c q4b q4 vcl vdd pmos_rvt nfin=1 l=21n  $ 1 fin, from vcl
Np4d q4b q4 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np4e a4 q3 q4 vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np4f b4 q3 q4b vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np4g q4 q3b m4a vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np4h q4b q3b m4b vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np4i m4a a4 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np4j m4b b4 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np5a q5 q5b vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Np5b q5 q5b vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np5c q5b q5 vcl vdd pmos_rvt nfin=1 l=21n  $ 1 fin, from vcl
Np5d q5b q5 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np5e a5 q4 q5 vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np5f b5 q4 q5b vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np5g q5 q4b m5a vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np5h q5b q4b m5b vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np5i m5a a5 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np5j m5b b5 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np6a q6 q6b vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Np6b q6 q6b vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np6c q6b q6 vcl vdd pmos_rvt nfin=1 l=21n  $ 1 fin, from vcl
Np6d q6b q6 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np6e a6 q5 q6 vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np6f b6 q5 q6b vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np6g q6 q5b m6a vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np6h q6b q5b m6b vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np6i m6a a6 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np6j m6b b6 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np7a q7 q7b vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Np7b q7 q7b vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np7c q7b q7 vcl vdd pmos_rvt nfin=1 l=21n  $ 1 fin, from vcl
Np7d q7b q7 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np7e a7 q6 q7 vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np7f b7 q6 q7b vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np7g q7 q6b m7a vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np7h q7b q6b m7b vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np7i m7a a7 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np7j m7b b7 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np8a q8 q8b vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Np8b q8 q8b vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np8c q8b q8 vcl vdd pmos_rvt nfin=1 l=21n  $ 1 fin, from vcl
Np8d q8b q8 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np8e a8 q7 q8 vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np8f b8 q7 q8b vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np8g q8 q7b m8a vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np8h q8b q7b m8b vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np8i m8a a8 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np8j m8b b8 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np9a q9 q9b vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Np9b q9 q9b vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np9c q9b q9 vcl vdd pmos_rvt nfin=1 l=21n  $ 1 fin, from vcl
Np9d q9b q9 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Np9e a9 q8 q9 vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np9f b9 q8 q9b vss nmos_slvt nfin=1 l=21n  $ slvt pass
Np9g q9 q8b m9a vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np9h q9b q8b m9b vss nmos_rvt nfin=2 l=21n  $ 2 fins
Np9i m9a a9 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
Np9j m9b b9 vss vss nmos_lvt nfin=2 l=21n  $ 2 lvt fins
* --- g repeats f through the wire: one set of cells serves both captures
Rg0 g0 f0 {1k*res_scale}
Rg1 g1 f1 {1k*res_scale}
Rg2 g2 f2 {1k*res_scale}
Rg3 g3 f3 {1k*res_scale}
Rg4 g4 f4 {1k*res_scale}
Rg5 g5 f5 {1k*res_scale}
Rg6 g6 f6 {1k*res_scale}
Rg7 g7 f7 {1k*res_scale}
* --- wire loads on internal nets
Cenb enb vss {0.15f*wire_scale}
Cvcl vcl vss {0.15f*wire_scale}
Cr_a r_a vss {0.15f*wire_scale}
Cr_x r_x vss {0.15f*wire_scale}
Cr_y r_y vss {0.15f*wire_scale}
Cr_b r_b vss {0.15f*wire_scale}
Cgr gr vss {0.15f*wire_scale}
Cr_c r_c vss {0.15f*wire_scale}
Cgrb grb vss {0.15f*wire_scale}
Cgrx grx vss {0.15f*wire_scale}
Cacc acc vss {0.15f*wire_scale}
Cy_a y_a vss {0.15f*wire_scale}
Cy y vss {0.15f*wire_scale}
Cy_b y_b vss {0.15f*wire_scale}
Cx x vss {0.15f*wire_scale}
Cz_a z_a vss {0.15f*wire_scale}
Czb zb vss {0.15f*wire_scale}
Cz_b z_b vss {0.15f*wire_scale}
Ck1 k1 vss {0.15f*wire_scale}
Ck2 k2 vss {0.15f*wire_scale}
Cck0 ck0 vss {0.15f*wire_scale}
Cb0_a b0_a vss {0.15f*wire_scale}
Cb0_x b0_x vss {0.15f*wire_scale}
Cb0_y b0_y vss {0.15f*wire_scale}
Cb0_b b0_b vss {0.15f*wire_scale}
Cb0_c b0_c vss {0.15f*wire_scale}
Cq0b q0b vss {0.15f*wire_scale}
Cq1b q1b vss {0.15f*wire_scale}
Ca1 a1 vss {0.15f*wire_scale}
Cb1 b1 vss {0.15f*wire_scale}
Cm1a m1a vss {0.15f*wire_scale}
Cm1b m1b vss {0.15f*wire_scale}
Cq2b q2b vss {0.15f*wire_scale}
Ca2 a2 vss {0.15f*wire_scale}
Cb2 b2 vss {0.15f*wire_scale}
Cm2a m2a vss {0.15f*wire_scale}
Cm2b m2b vss {0.15f*wire_scale}
Cq3b q3b vss {0.15f*wire_scale}
Ca3 a3 vss {0.15f*wire_scale}
Cb3 b3 vss {0.15f*wire_scale}
Cm3a m3a vss {0.15f*wire_scale}
Cm3b m3b vss {0.15f*wire_scale}
Cq4b q4b vss {0.15f*wire_scale}
Ca4 a4 vss {0.15f*wire_scale}
Cb4 b4 vss {0.15f*wire_scale}
Cm4a m4a vss {0.15f*wire_scale}
Cm4b m4b vss {0.15f*wire_scale}
Cq5b q5b vss {0.15f*wire_scale}
Ca5 a5 vss {0.15f*wire_scale}
Cb5 b5 vss {0.15f*wire_scale}
Cm5a m5a vss {0.15f*wire_scale}
Cm5b m5b vss {0.15f*wire_scale}
Cq6b q6b vss {0.15f*wire_scale}
Ca6 a6 vss {0.15f*wire_scale}
Cb6 b6 vss {0.15f*wire_scale}
Cm6a m6a vss {0.15f*wire_scale}
Cm6b m6b vss {0.15f*wire_scale}
Cq7b q7b vss {0.15f*wire_scale}
Ca7 a7 vss {0.15f*wire_scale}
Cb7 b7 vss {0.15f*wire_scale}
Cm7a m7a vss {0.15f*wire_scale}
Cm7b m7b vss {0.15f*wire_scale}
Cq8b q8b vss {0.15f*wire_scale}
Ca8 a8 vss {0.15f*wire_scale}
Cb8 b8 vss {0.15f*wire_scale}
Cm8a m8a vss {0.15f*wire_scale}
Cm8b m8b vss {0.15f*wire_scale}
Cq9b q9b vss {0.15f*wire_scale}
Ca9 a9 vss {0.15f*wire_scale}
Cb9 b9 vss {0.15f*wire_scale}
Cm9a m9a vss {0.15f*wire_scale}
Cm9b m9b vss {0.15f*wire_scale}
.ends
