* sib_counter - gated ripple counter of ring periods with eight-phase capture at the gate's
* opening (f) and closing (g) reference edges.
*
* clk: full swing, rising with the ring's p0.  p0..p7: full-swing taps, each rising with the ring
* phase of its name (p_k+4 = not p_k).  ref: 250 MHz reference.  en, clr: levels from the logic.
*
* Gate.  gr = en sampled at each rising ref edge (TSPC).  The phase cells sample p0..p7 when
* their access line falls, i.e. at the rising ref edge: acc_f is high while ref is low, en is high
* and the gate is still shut (so f is written at the opening edge only); acc_g is high while ref
* is low and the gate is open (g written at the closing edge).  Each cell holds p_k and p_k+4 in
* one cross-coupled pair, so f_k+4 = not f_k always (a consistent Johnson code, static outputs).
*
* One decision per edge (the review's case 3).  The count enable x is retimed on the ring clock by
* one of two paths, chosen by the captured cell f6/f2 (opening) or g6/g2 (closing) itself:
*   f6 = 0 (ref in the middle half of the ring period, p0's edge >= T/4 away): x follows gr at once;
*   f6 = 1 (p0's edge near ref): x waits for y = gr retimed on clk's falling edge (p4), T/2 away;
*   x = gr.(y + f2) + y.g6.  The switch point of each path lies >= T/4 from the edge it races, and the
* only ambiguous choice is the cell f6 (g6) that the logic reads back, so count and capture agree.
* z = x sampled on each rising clk; ck0 = z and not clk counts on the p4 edge that follows; q counts
* the p0 rising edges at which x was high.  Counter: bit 0 a positive-edge TSPC toggle on ck0, bits
* 1-9 negative-edge TSPC toggles clocked by the bit below (ripple, up count).
*
* Rule for the logic (phi in eighths of a ring period, m = f0 ? s-1 : 7-s with s = f0+f1+f2+f3,
* likewise mg from g):  periods in the window = q + (mg - mf)/8 + f6.f4 - g6.g4   (error < 1/8).
*
* clr (with the gate shut) stops ck0 and clears q: bit 0 by its output, bits 1-9 by their y nodes
* (each then drives q low with its clock low).  f and g are not cleared (each window writes them,
* and a cell always holds f_k+4 = not f_k).  q is held dynamically (TSPC): read it within a few
* reference cycles of the gate closing.  The toggle loops have no DC solution unless clr is high
* at the operating point, and floating dynamic nodes need .options rshunt (1e9 used in the bench).
.subckt sib_counter vdd vss clk p0 p1 p2 p3 p4 p5 p6 p7 ref en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 f0 f1 f2 f3 f4 f5 f6 f7 g0 g1 g2 g3 g4 g5 g6 g7
* --- inverters for en and clr
Nie1 enb en vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: en is a slow level
Nie2 enb en vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nic1 clrb clr vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: slow level, drives 9 reset gates
Nic2 clrb clr vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
* --- gate on the reference: gr = en at the rising ref edge (D = enb, inverting TSPC)
Nr1 r_a enb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: 250 MHz, min load on ref
Nr2 r_x ref r_a vdd pmos_rvt nfin=1 l=21n  $ clock: p-latch open while ck low
Nr3 r_x enb vss vss nmos_rvt nfin=1 l=21n  $ x = not d while ck low
Nr4 r_y ref vdd vdd pmos_rvt nfin=1 l=21n  $ precharge y while ck low
Nr5 r_y r_x r_b vss nmos_rvt nfin=1 l=21n  $ y falls at the rising edge if x is high
Nr6 r_b ref vss vss nmos_rvt nfin=1 l=21n  $ evaluate on ck high
Nr7 gr r_y vdd vdd pmos_rvt nfin=1 l=21n  $ q = not y while ck high
Nr8 gr ref r_c vss nmos_rvt nfin=1 l=21n  $ q holds while ck low
Nr9 r_c r_y vss vss nmos_rvt nfin=1 l=21n  $ pull q low when y stays high
Nig1 grb gr vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: complement for acc_g and the x gate
Nig2 grb gr vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
* --- cell access: acc_f = not(ref or gr or enb), acc_g = not(ref or grb)
Naf1 af1 ref vdd vdd pmos_rvt nfin=2 l=21n  $ 2 fins: the fall of acc is the sample instant, drive 8 access gates
Naf2 af2 gr af1 vdd pmos_rvt nfin=2 l=21n  $ 2 fins, series stack
Naf3 accf enb af2 vdd pmos_rvt nfin=2 l=21n  $ 2 fins, series stack
Naf4 accf ref vss vss nmos_rvt nfin=2 l=21n  $ 2 fins: fast fall from ref = sample edge
Naf5 accf gr vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: slow edge after opening
Naf6 accf enb vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: slow level
Nag1 ag1 ref vdd vdd pmos_rvt nfin=2 l=21n  $ 2 fins, same sample edge as acc_f
Nag2 accg grb ag1 vdd pmos_rvt nfin=2 l=21n  $ 2 fins, series stack
Nag3 accg ref vss vss nmos_rvt nfin=2 l=21n  $ 2 fins: same fall as acc_f (matched sample instant)
Nag4 accg grb vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: slow edge after closing
* --- phase cells: cross-coupled 1-fin pair written through 2-fin access from the taps
Nfc01 f0 f4 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: weak hold, a 2-fin tap writes through the access device
Nfc02 f0 f4 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nfc03 f4 f0 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nfc04 f4 f0 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nfc05 f0 accf p0 vss nmos_rvt nfin=2 l=21n  $ 2 fins: overrides the 1-fin pmos within a few ps
Nfc06 f4 accf p4 vss nmos_rvt nfin=2 l=21n  $ 2 fins: differential write, equal load on every phase
Nfc11 f1 f5 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: weak hold, a 2-fin tap writes through the access device
Nfc12 f1 f5 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nfc13 f5 f1 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nfc14 f5 f1 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nfc15 f1 accf p1 vss nmos_rvt nfin=2 l=21n  $ 2 fins: overrides the 1-fin pmos within a few ps
Nfc16 f5 accf p5 vss nmos_rvt nfin=2 l=21n  $ 2 fins: differential write, equal load on every phase
Nfc21 f2 f6 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: weak hold, a 2-fin tap writes through the access device
Nfc22 f2 f6 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nfc23 f6 f2 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nfc24 f6 f2 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nfc25 f2 accf p2 vss nmos_rvt nfin=2 l=21n  $ 2 fins: overrides the 1-fin pmos within a few ps
Nfc26 f6 accf p6 vss nmos_rvt nfin=2 l=21n  $ 2 fins: differential write, equal load on every phase
Nfc31 f3 f7 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: weak hold, a 2-fin tap writes through the access device
Nfc32 f3 f7 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nfc33 f7 f3 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nfc34 f7 f3 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nfc35 f3 accf p3 vss nmos_rvt nfin=2 l=21n  $ 2 fins: overrides the 1-fin pmos within a few ps
Nfc36 f7 accf p7 vss nmos_rvt nfin=2 l=21n  $ 2 fins: differential write, equal load on every phase
Ngc01 g0 g4 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: weak hold, a 2-fin tap writes through the access device
Ngc02 g0 g4 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Ngc03 g4 g0 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Ngc04 g4 g0 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Ngc05 g0 accg p0 vss nmos_rvt nfin=2 l=21n  $ 2 fins: overrides the 1-fin pmos within a few ps
Ngc06 g4 accg p4 vss nmos_rvt nfin=2 l=21n  $ 2 fins: differential write, equal load on every phase
Ngc11 g1 g5 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: weak hold, a 2-fin tap writes through the access device
Ngc12 g1 g5 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Ngc13 g5 g1 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Ngc14 g5 g1 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Ngc15 g1 accg p1 vss nmos_rvt nfin=2 l=21n  $ 2 fins: overrides the 1-fin pmos within a few ps
Ngc16 g5 accg p5 vss nmos_rvt nfin=2 l=21n  $ 2 fins: differential write, equal load on every phase
Ngc21 g2 g6 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: weak hold, a 2-fin tap writes through the access device
Ngc22 g2 g6 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Ngc23 g6 g2 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Ngc24 g6 g2 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Ngc25 g2 accg p2 vss nmos_rvt nfin=2 l=21n  $ 2 fins: overrides the 1-fin pmos within a few ps
Ngc26 g6 accg p6 vss nmos_rvt nfin=2 l=21n  $ 2 fins: differential write, equal load on every phase
Ngc31 g3 g7 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: weak hold, a 2-fin tap writes through the access device
Ngc32 g3 g7 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Ngc33 g7 g3 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Ngc34 g7 g3 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Ngc35 g3 accg p3 vss nmos_rvt nfin=2 l=21n  $ 2 fins: overrides the 1-fin pmos within a few ps
Ngc36 g7 accg p7 vss nmos_rvt nfin=2 l=21n  $ 2 fins: differential write, equal load on every phase
* --- y = gr retimed on the falling clk (the p4 edge); neg-edge TSPC, D = gr gives yb
Ny1 y_a gr vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: decision T/2 from the p0 edge
Ny2 y_x clk y_a vss nmos_rvt nfin=1 l=21n  $ clock: n-latch open while ck high
Ny3 y_x gr vdd vdd pmos_rvt nfin=1 l=21n  $ x = not d while ck high
Ny4 y_y clk vss vss nmos_rvt nfin=1 l=21n  $ pre-discharge y while ck high
Ny5 y_y y_x y_b vdd pmos_rvt nfin=1 l=21n  $ y rises at the falling edge if x is low
Ny6 y_b clk vdd vdd pmos_rvt nfin=1 l=21n  $ evaluate on ck low
Ny7 yb y_y vss vss nmos_rvt nfin=1 l=21n  $ q = not y while ck low
Ny8 yb clk y_c vdd pmos_rvt nfin=1 l=21n  $ q holds while ck high
Ny9 y_c y_y vdd vdd pmos_rvt nfin=1 l=21n  $ pull q high when y stays low
* --- x = gr.(y + f2) + y.g6 = not((grb + yb.f6).(yb + g2))
Nx1 x grb xn1 vss nmos_rvt nfin=1 l=21n  $ 1 fin: x settles within T/4 of its cause
Nx2 x yb xm1 vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nx3 xm1 f6 xn1 vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nx4 xn1 yb vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nx5 xn1 g2 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nx6 xu1 grb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nx7 x yb xu1 vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nx8 x f6 xu1 vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nx9 xu2 yb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin
Nx10 x g2 xu2 vdd pmos_rvt nfin=1 l=21n  $ 1 fin
* --- z: x sampled at each rising clk (inverting TSPC gives zb); ck0 = not(clk or zb or clr)
Nz1 z_a x vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: one ring-rate flop, ~15 ps clk-q
Nz2 z_x clk z_a vdd pmos_rvt nfin=1 l=21n  $ clock: p-latch open while ck low
Nz3 z_x x vss vss nmos_rvt nfin=1 l=21n  $ x = not d while ck low
Nz4 z_y clk vdd vdd pmos_rvt nfin=1 l=21n  $ precharge y while ck low
Nz5 z_y z_x z_b vss nmos_rvt nfin=1 l=21n  $ y falls at the rising edge if x is high
Nz6 z_b clk vss vss nmos_rvt nfin=1 l=21n  $ evaluate on ck high
Nz7 zb z_y vdd vdd pmos_rvt nfin=1 l=21n  $ q = not y while ck high
Nz8 zb clk z_c vss nmos_rvt nfin=1 l=21n  $ q holds while ck low
Nz9 z_c z_y vss vss nmos_rvt nfin=1 l=21n  $ pull q low when y stays high
Nk1 k1 clk vdd vdd pmos_rvt nfin=2 l=21n  $ 2 fins: ck0 rises with the p4 edge, drives bit 0 clock (4 gates)
Nk2 k2 zb k1 vdd pmos_rvt nfin=2 l=21n  $ 2 fins, series
Nk5 ck0 clr k2 vdd pmos_rvt nfin=2 l=21n  $ 2 fins, series: clr stops ck0 (and gives the DC point a defined counter)
Nk3 ck0 clk vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nk4 ck0 zb vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
Nk6 ck0 clr vss vss nmos_rvt nfin=1 l=21n  $ 1 fin
* --- bit 0: positive-edge TSPC toggle on ck0 (to 4.75 GHz at 9.5 GHz ring)
Nb01 b0_a q0 vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: toggles at half the ring rate
Nb02 b0_x ck0 b0_a vdd pmos_rvt nfin=1 l=21n  $ clock: p-latch open while ck low
Nb03 b0_x q0 vss vss nmos_rvt nfin=1 l=21n  $ x = not d while ck low
Nb04 b0_y ck0 vdd vdd pmos_rvt nfin=1 l=21n  $ precharge y while ck low
Nb05 b0_y b0_x b0_b vss nmos_rvt nfin=1 l=21n  $ y falls at the rising edge if x is high
Nb06 b0_b ck0 vss vss nmos_rvt nfin=1 l=21n  $ evaluate on ck high
Nb07 q0 b0_y vdd vdd pmos_rvt nfin=1 l=21n  $ q = not y while ck high
Nb08 q0 ck0 b0_c vss nmos_rvt nfin=1 l=21n  $ q holds while ck low
Nb09 b0_c b0_y vss vss nmos_rvt nfin=1 l=21n  $ pull q low when y stays high
Nb0r q0 clr vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: clear; clr holds ck0 low, so no contention
* --- bits 1..9: negative-edge TSPC toggles, each clocked by the bit below (up count)
Nb11 b1_a q1 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: ripple bit, toggles at most at 2.4 GHz
Nb12 b1_x q0 b1_a vss nmos_rvt nfin=1 l=21n  $ clock: n-latch open while ck high
Nb13 b1_x q1 vdd vdd pmos_rvt nfin=1 l=21n  $ x = not d while ck high
Nb14 b1_y q0 vss vss nmos_rvt nfin=1 l=21n  $ pre-discharge y while ck high
Nb15 b1_y b1_x b1_b vdd pmos_rvt nfin=1 l=21n  $ y rises at the falling edge if x is low
Nb16 b1_b q0 vdd vdd pmos_rvt nfin=1 l=21n  $ evaluate on ck low
Nb17 q1 b1_y vss vss nmos_rvt nfin=1 l=21n  $ q = not y while ck low
Nb18 q1 q0 b1_c vdd pmos_rvt nfin=1 l=21n  $ q holds while ck high
Nb19 b1_c b1_y vdd vdd pmos_rvt nfin=1 l=21n  $ pull q high when y stays low
Nb1r b1_y clrb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: clear holds y high, so q goes low once its clock is low
Nb21 b2_a q2 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: slow ripple bit
Nb22 b2_x q1 b2_a vss nmos_rvt nfin=1 l=21n  $ clock: n-latch open while ck high
Nb23 b2_x q2 vdd vdd pmos_rvt nfin=1 l=21n  $ x = not d while ck high
Nb24 b2_y q1 vss vss nmos_rvt nfin=1 l=21n  $ pre-discharge y while ck high
Nb25 b2_y b2_x b2_b vdd pmos_rvt nfin=1 l=21n  $ y rises at the falling edge if x is low
Nb26 b2_b q1 vdd vdd pmos_rvt nfin=1 l=21n  $ evaluate on ck low
Nb27 q2 b2_y vss vss nmos_rvt nfin=1 l=21n  $ q = not y while ck low
Nb28 q2 q1 b2_c vdd pmos_rvt nfin=1 l=21n  $ q holds while ck high
Nb29 b2_c b2_y vdd vdd pmos_rvt nfin=1 l=21n  $ pull q high when y stays low
Nb2r b2_y clrb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: clear holds y high, so q goes low once its clock is low
Nb31 b3_a q3 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: slow ripple bit
Nb32 b3_x q2 b3_a vss nmos_rvt nfin=1 l=21n  $ clock: n-latch open while ck high
Nb33 b3_x q3 vdd vdd pmos_rvt nfin=1 l=21n  $ x = not d while ck high
Nb34 b3_y q2 vss vss nmos_rvt nfin=1 l=21n  $ pre-discharge y while ck high
Nb35 b3_y b3_x b3_b vdd pmos_rvt nfin=1 l=21n  $ y rises at the falling edge if x is low
Nb36 b3_b q2 vdd vdd pmos_rvt nfin=1 l=21n  $ evaluate on ck low
Nb37 q3 b3_y vss vss nmos_rvt nfin=1 l=21n  $ q = not y while ck low
Nb38 q3 q2 b3_c vdd pmos_rvt nfin=1 l=21n  $ q holds while ck high
Nb39 b3_c b3_y vdd vdd pmos_rvt nfin=1 l=21n  $ pull q high when y stays low
Nb3r b3_y clrb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: clear holds y high, so q goes low once its clock is low
Nb41 b4_a q4 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: slow ripple bit
Nb42 b4_x q3 b4_a vss nmos_rvt nfin=1 l=21n  $ clock: n-latch open while ck high
Nb43 b4_x q4 vdd vdd pmos_rvt nfin=1 l=21n  $ x = not d while ck high
Nb44 b4_y q3 vss vss nmos_rvt nfin=1 l=21n  $ pre-discharge y while ck high
Nb45 b4_y b4_x b4_b vdd pmos_rvt nfin=1 l=21n  $ y rises at the falling edge if x is low
Nb46 b4_b q3 vdd vdd pmos_rvt nfin=1 l=21n  $ evaluate on ck low
Nb47 q4 b4_y vss vss nmos_rvt nfin=1 l=21n  $ q = not y while ck low
Nb48 q4 q3 b4_c vdd pmos_rvt nfin=1 l=21n  $ q holds while ck high
Nb49 b4_c b4_y vdd vdd pmos_rvt nfin=1 l=21n  $ pull q high when y stays low
Nb4r b4_y clrb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: clear holds y high, so q goes low once its clock is low
Nb51 b5_a q5 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: slow ripple bit
Nb52 b5_x q4 b5_a vss nmos_rvt nfin=1 l=21n  $ clock: n-latch open while ck high
Nb53 b5_x q5 vdd vdd pmos_rvt nfin=1 l=21n  $ x = not d while ck high
Nb54 b5_y q4 vss vss nmos_rvt nfin=1 l=21n  $ pre-discharge y while ck high
Nb55 b5_y b5_x b5_b vdd pmos_rvt nfin=1 l=21n  $ y rises at the falling edge if x is low
Nb56 b5_b q4 vdd vdd pmos_rvt nfin=1 l=21n  $ evaluate on ck low
Nb57 q5 b5_y vss vss nmos_rvt nfin=1 l=21n  $ q = not y while ck low
Nb58 q5 q4 b5_c vdd pmos_rvt nfin=1 l=21n  $ q holds while ck high
Nb59 b5_c b5_y vdd vdd pmos_rvt nfin=1 l=21n  $ pull q high when y stays low
Nb5r b5_y clrb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: clear holds y high, so q goes low once its clock is low
Nb61 b6_a q6 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: slow ripple bit
Nb62 b6_x q5 b6_a vss nmos_rvt nfin=1 l=21n  $ clock: n-latch open while ck high
Nb63 b6_x q6 vdd vdd pmos_rvt nfin=1 l=21n  $ x = not d while ck high
Nb64 b6_y q5 vss vss nmos_rvt nfin=1 l=21n  $ pre-discharge y while ck high
Nb65 b6_y b6_x b6_b vdd pmos_rvt nfin=1 l=21n  $ y rises at the falling edge if x is low
Nb66 b6_b q5 vdd vdd pmos_rvt nfin=1 l=21n  $ evaluate on ck low
Nb67 q6 b6_y vss vss nmos_rvt nfin=1 l=21n  $ q = not y while ck low
Nb68 q6 q5 b6_c vdd pmos_rvt nfin=1 l=21n  $ q holds while ck high
Nb69 b6_c b6_y vdd vdd pmos_rvt nfin=1 l=21n  $ pull q high when y stays low
Nb6r b6_y clrb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: clear holds y high, so q goes low once its clock is low
Nb71 b7_a q7 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: slow ripple bit
Nb72 b7_x q6 b7_a vss nmos_rvt nfin=1 l=21n  $ clock: n-latch open while ck high
Nb73 b7_x q7 vdd vdd pmos_rvt nfin=1 l=21n  $ x = not d while ck high
Nb74 b7_y q6 vss vss nmos_rvt nfin=1 l=21n  $ pre-discharge y while ck high
Nb75 b7_y b7_x b7_b vdd pmos_rvt nfin=1 l=21n  $ y rises at the falling edge if x is low
Nb76 b7_b q6 vdd vdd pmos_rvt nfin=1 l=21n  $ evaluate on ck low
Nb77 q7 b7_y vss vss nmos_rvt nfin=1 l=21n  $ q = not y while ck low
Nb78 q7 q6 b7_c vdd pmos_rvt nfin=1 l=21n  $ q holds while ck high
Nb79 b7_c b7_y vdd vdd pmos_rvt nfin=1 l=21n  $ pull q high when y stays low
Nb7r b7_y clrb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: clear holds y high, so q goes low once its clock is low
Nb81 b8_a q8 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: slow ripple bit
Nb82 b8_x q7 b8_a vss nmos_rvt nfin=1 l=21n  $ clock: n-latch open while ck high
Nb83 b8_x q8 vdd vdd pmos_rvt nfin=1 l=21n  $ x = not d while ck high
Nb84 b8_y q7 vss vss nmos_rvt nfin=1 l=21n  $ pre-discharge y while ck high
Nb85 b8_y b8_x b8_b vdd pmos_rvt nfin=1 l=21n  $ y rises at the falling edge if x is low
Nb86 b8_b q7 vdd vdd pmos_rvt nfin=1 l=21n  $ evaluate on ck low
Nb87 q8 b8_y vss vss nmos_rvt nfin=1 l=21n  $ q = not y while ck low
Nb88 q8 q7 b8_c vdd pmos_rvt nfin=1 l=21n  $ q holds while ck high
Nb89 b8_c b8_y vdd vdd pmos_rvt nfin=1 l=21n  $ pull q high when y stays low
Nb8r b8_y clrb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: clear holds y high, so q goes low once its clock is low
Nb91 b9_a q9 vss vss nmos_rvt nfin=1 l=21n  $ 1 fin: slow ripple bit
Nb92 b9_x q8 b9_a vss nmos_rvt nfin=1 l=21n  $ clock: n-latch open while ck high
Nb93 b9_x q9 vdd vdd pmos_rvt nfin=1 l=21n  $ x = not d while ck high
Nb94 b9_y q8 vss vss nmos_rvt nfin=1 l=21n  $ pre-discharge y while ck high
Nb95 b9_y b9_x b9_b vdd pmos_rvt nfin=1 l=21n  $ y rises at the falling edge if x is low
Nb96 b9_b q8 vdd vdd pmos_rvt nfin=1 l=21n  $ evaluate on ck low
Nb97 q9 b9_y vss vss nmos_rvt nfin=1 l=21n  $ q = not y while ck low
Nb98 q9 q8 b9_c vdd pmos_rvt nfin=1 l=21n  $ q holds while ck high
Nb99 b9_c b9_y vdd vdd pmos_rvt nfin=1 l=21n  $ pull q high when y stays low
Nb9r b9_y clrb vdd vdd pmos_rvt nfin=1 l=21n  $ 1 fin: clear holds y high, so q goes low once its clock is low
* --- wire loads on internal nets
Cenb enb vss {0.15f*wire_scale}
Cclrb clrb vss {0.15f*wire_scale}
Cr_a r_a vss {0.15f*wire_scale}
Cr_x r_x vss {0.15f*wire_scale}
Cr_y r_y vss {0.15f*wire_scale}
Cr_b r_b vss {0.15f*wire_scale}
Cr_c r_c vss {0.15f*wire_scale}
Cgrb grb vss {0.15f*wire_scale}
Cgr gr vss {0.15f*wire_scale}
Caf1 af1 vss {0.15f*wire_scale}
Caf2 af2 vss {0.15f*wire_scale}
Caccf accf vss {0.15f*wire_scale}
Cag1 ag1 vss {0.15f*wire_scale}
Caccg accg vss {0.15f*wire_scale}
Cy_a y_a vss {0.15f*wire_scale}
Cy_x y_x vss {0.15f*wire_scale}
Cy_y y_y vss {0.15f*wire_scale}
Cy_b y_b vss {0.15f*wire_scale}
Cy_c y_c vss {0.15f*wire_scale}
Cyb yb vss {0.15f*wire_scale}
Cx x vss {0.15f*wire_scale}
Cxn1 xn1 vss {0.15f*wire_scale}
Cxm1 xm1 vss {0.15f*wire_scale}
Cxu1 xu1 vss {0.15f*wire_scale}
Cxu2 xu2 vss {0.15f*wire_scale}
Cz_a z_a vss {0.15f*wire_scale}
Cz_x z_x vss {0.15f*wire_scale}
Cz_y z_y vss {0.15f*wire_scale}
Cz_b z_b vss {0.15f*wire_scale}
Cz_c z_c vss {0.15f*wire_scale}
Czb zb vss {0.15f*wire_scale}
Ck1 k1 vss {0.15f*wire_scale}
Ck2 k2 vss {0.15f*wire_scale}
Cck0 ck0 vss {0.15f*wire_scale}
Cb0_a b0_a vss {0.15f*wire_scale}
Cb0_x b0_x vss {0.15f*wire_scale}
Cb0_y b0_y vss {0.15f*wire_scale}
Cb0_b b0_b vss {0.15f*wire_scale}
Cb0_c b0_c vss {0.15f*wire_scale}
Cb1_a b1_a vss {0.15f*wire_scale}
Cb1_x b1_x vss {0.15f*wire_scale}
Cb1_y b1_y vss {0.15f*wire_scale}
Cb1_b b1_b vss {0.15f*wire_scale}
Cb1_c b1_c vss {0.15f*wire_scale}
Cb2_a b2_a vss {0.15f*wire_scale}
Cb2_x b2_x vss {0.15f*wire_scale}
Cb2_y b2_y vss {0.15f*wire_scale}
Cb2_b b2_b vss {0.15f*wire_scale}
Cb2_c b2_c vss {0.15f*wire_scale}
Cb3_a b3_a vss {0.15f*wire_scale}
Cb3_x b3_x vss {0.15f*wire_scale}
Cb3_y b3_y vss {0.15f*wire_scale}
Cb3_b b3_b vss {0.15f*wire_scale}
Cb3_c b3_c vss {0.15f*wire_scale}
Cb4_a b4_a vss {0.15f*wire_scale}
Cb4_x b4_x vss {0.15f*wire_scale}
Cb4_y b4_y vss {0.15f*wire_scale}
Cb4_b b4_b vss {0.15f*wire_scale}
Cb4_c b4_c vss {0.15f*wire_scale}
Cb5_a b5_a vss {0.15f*wire_scale}
Cb5_x b5_x vss {0.15f*wire_scale}
Cb5_y b5_y vss {0.15f*wire_scale}
Cb5_b b5_b vss {0.15f*wire_scale}
Cb5_c b5_c vss {0.15f*wire_scale}
Cb6_a b6_a vss {0.15f*wire_scale}
Cb6_x b6_x vss {0.15f*wire_scale}
Cb6_y b6_y vss {0.15f*wire_scale}
Cb6_b b6_b vss {0.15f*wire_scale}
Cb6_c b6_c vss {0.15f*wire_scale}
Cb7_a b7_a vss {0.15f*wire_scale}
Cb7_x b7_x vss {0.15f*wire_scale}
Cb7_y b7_y vss {0.15f*wire_scale}
Cb7_b b7_b vss {0.15f*wire_scale}
Cb7_c b7_c vss {0.15f*wire_scale}
Cb8_a b8_a vss {0.15f*wire_scale}
Cb8_x b8_x vss {0.15f*wire_scale}
Cb8_y b8_y vss {0.15f*wire_scale}
Cb8_b b8_b vss {0.15f*wire_scale}
Cb8_c b8_c vss {0.15f*wire_scale}
Cb9_a b9_a vss {0.15f*wire_scale}
Cb9_x b9_x vss {0.15f*wire_scale}
Cb9_y b9_y vss {0.15f*wire_scale}
Cb9_b b9_b vss {0.15f*wire_scale}
Cb9_c b9_c vss {0.15f*wire_scale}
.ends
