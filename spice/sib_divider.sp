* sib_divider: programmable TSPC divider /N (N = 8..31 on r4..r0) with the reference restart
* and the injection window.
*
* Counter: a 5-bit ripple up-counter of TSPC toggle cells. Bit b_k is held inverted on node
* o<k> (b_k = 1 when o<k> is low); cell 0 toggles on every clk (p0) rising edge, cell k on
* every rising edge of o<k-1> (b_{k-1} falling), so the count goes up. Its restart state is
* S0 = 1 (o0 low, o1..o4 high).
*
* Window: the first state that holds every bit of N (state AND N == N) is N itself, reached N-1
* clk edges after the restart state. A precharged TSPC flop on clkb evaluates "state holds N"
* in clkb's high half, where the state (launched on clk, a half period earlier) is quiet: ow
* falls at the clkb edge T/2 before the due p0 edge and rises at the next clkb edge, so
* win = not ow is high for one ring period, +/-T/2 around the due edge (plus the flop delay).
* While win is high the counter is put back to S0: cell 0 loads b0 = 1 on the due clk edge
* (synchronous), cells 1..4 are forced to 0 during clk's high half only, so the state that
* the window flop is evaluating does not move under it. The due edge is swallowed, so the
* next window comes N edges later.
*
* Restart: a TSPC flop on clkb samples hold = sync AND NOT ref. While hold is high (sync high,
* ref low) the window flop cannot discharge, so win stays high and the counter sits at S0;
* hold falls at the first clkb edge after ref rises, T/2 after the p0 edge nearest the
* reference, so that p0 edge is the restart edge and the window is due N edges after it.
* While sync is high win is therefore also high through each ref-low time (a pulse on every
* reference edge). sync must fall while ref is high (launched from the rising ref edge): a
* fall while ref is low releases the count at an arbitrary clkb edge.
*
* div = not ow as well (its own driver): one rising edge per N ring periods, 1/N duty.
*
* Ports: vdd vss clk clkb r0 r1 r2 r3 r4 ref sync win div
.subckt sib_divider vdd vss clk clkb r0 r1 r2 r3 r4 ref sync win div

* ---- reference retime flop (clkb): holdb = not(sync and not ref), sampled on clkb ----
Nrfin refb ref vss vss nmos_rvt nfin=1 l=21n    $ ref input inverter: one small gate load on ref
Nrfip refb ref vdd vdd pmos_rvt nfin=1 l=21n
Nr1pa ra refb vdd vdd pmos_rvt nfin=1 l=21n     $ stage 1: xr = nand(refb, sync) while clkb is low
Nr1pb ra sync vdd vdd pmos_rvt nfin=1 l=21n
Nr1pc xr clkb ra vdd pmos_rvt nfin=1 l=21n      $ clock pmos: xr may not rise while clkb is high
Nr1na xr refb nrb vss nmos_rvt nfin=1 l=21n
Nr1nb nrb sync vss vss nmos_rvt nfin=1 l=21n
Nr2p yr clkb vdd vdd pmos_rvt nfin=1 l=21n      $ stage 2: precharge, evaluate on clkb high
Nr2n yr xr nr3 vss nmos_lvt nfin=2 l=21n     $ fast discharge keeps the dip of holdb at clkb edges small
Nr2c nr3 clkb vss vss nmos_lvt nfin=2 l=21n
Nr3p holdb yr vdd vdd pmos_rvt nfin=1 l=21n     $ stage 3: holdb = xr sampled, held while clkb is low
Nr3c holdb clkb nr5 vss nmos_rvt nfin=1 l=21n
Nr3n nr5 yr vss vss nmos_rvt nfin=1 l=21n

* ---- window flop (clkb): yw stays high when the state holds N (or while hold) ----
Nw1p yw clkb vdd vdd pmos_rvt nfin=1 l=21n      $ precharge while clkb is low
Nwr0 yw r0 b0 vss nmos_lvt nfin=2 l=21n         $ branch k: r_k = 1 and b_k = 0 (o<k> high) discharges;
Nwq0 b0 o0 fw vss nmos_lvt nfin=2 l=21n         $ static r_k on top keeps b<k> precharged (no charge sharing)
Nwr1 yw r1 b1 vss nmos_lvt nfin=2 l=21n         $ lvt, 2 fins: the 4-high stack must discharge early in clkb high
Nwq1 b1 o1 fw vss nmos_lvt nfin=2 l=21n
Nwr2 yw r2 b2 vss nmos_lvt nfin=2 l=21n
Nwq2 b2 o2 fw vss nmos_lvt nfin=2 l=21n
Nwr3 yw r3 b3 vss nmos_lvt nfin=2 l=21n
Nwq3 b3 o3 fw vss nmos_lvt nfin=2 l=21n
Nwr4 yw r4 b4 vss nmos_lvt nfin=2 l=21n
Nwq4 b4 o4 fw vss nmos_lvt nfin=2 l=21n
Nwh fw holdb fw2 vss nmos_lvt nfin=3 l=21n      $ hold cuts the foot: win held high during the restart
Nwc fw2 clkb vss vss nmos_lvt nfin=3 l=21n      $ evaluation foot, shared by five branches
Nw3p ow yw vdd vdd pmos_lvt nfin=2 l=21n        $ stage 3: ow = not yw while clkb is high
Nw3c ow clkb nw5 vss nmos_lvt nfin=1 l=21n      $ 1-fin lvt pull-down: small dip of ow while yw discharges
Nw3n nw5 yw vss vss nmos_lvt nfin=1 l=21n
Nwin win ow vss vss nmos_lvt nfin=2 l=21n       $ win driver: 0.5 fF wire plus the pulse generator
Nwip win ow vdd vdd pmos_lvt nfin=2 l=21n
Ndvn div ow vss vss nmos_rvt nfin=1 l=21n       $ div driver: wire plus one logic input
Ndvp div ow vdd vdd pmos_rvt nfin=1 l=21n

* ---- counter cell 0 (clk, full rate): toggles; loads b0 = 1 on a clk edge while win is high ----
N01pa a0 o0 vdd vdd pmos_rvt nfin=2 l=21n       $ stage 1: x0 = nor(o0, win); 3-high pmos stack, 2 fins
N01pb a0b win a0 vdd pmos_rvt nfin=2 l=21n
N01pc x0 clk a0b vdd pmos_rvt nfin=2 l=21n
N01na x0 o0 vss vss nmos_rvt nfin=1 l=21n
N01nb x0 win vss vss nmos_rvt nfin=1 l=21n
N02p y0 clk vdd vdd pmos_lvt nfin=1 l=21n       $ stage 2
N02n y0 x0 n03 vss nmos_lvt nfin=2 l=21n        $ lvt in stages 2-3 of every cell: the ripple sets fmax
N02c n03 clk vss vss nmos_lvt nfin=2 l=21n
N03p o0 y0 vdd vdd pmos_lvt nfin=2 l=21n        $ stage 3: o0 drives cell 1, x0 and two branch gates
N03c o0 clk n05 vss nmos_lvt nfin=2 l=21n
N03n n05 y0 vss vss nmos_lvt nfin=2 l=21n

* ---- counter cell 1 (clocked by o0) ----
N11p a1 o1 vdd vdd pmos_rvt nfin=1 l=21n        $ stage 1: x1 = not o1 while o0 is low
N11c x1 o0 a1 vdd pmos_rvt nfin=1 l=21n
N11n x1 o1 vss vss nmos_rvt nfin=1 l=21n
N12p y1 o0 vdd vdd pmos_lvt nfin=1 l=21n
N12n y1 x1 n13 vss nmos_lvt nfin=1 l=21n
N12c n13 o0 vss vss nmos_lvt nfin=1 l=21n
N13p o1 y1 vdd vdd pmos_lvt nfin=1 l=21n
N13c o1 o0 n15 vss nmos_lvt nfin=1 l=21n
N13n n15 y1 vss vss nmos_lvt nfin=1 l=21n
Nf1a f1 ow vdd vdd pmos_rvt nfin=1 l=21n        $ restart: o1 forced high while win and clk are high;
Nf1b o1 clkb f1 vdd pmos_rvt nfin=1 l=21n       $ o0 is low then, so cell 1's stage 3 is off (no fight)

* ---- counter cell 2 (clocked by o1) ----
N21p a2 o2 vdd vdd pmos_rvt nfin=1 l=21n
N21c x2 o1 a2 vdd pmos_rvt nfin=1 l=21n
N21n x2 o2 vss vss nmos_rvt nfin=1 l=21n
N22p y2 o1 vdd vdd pmos_lvt nfin=1 l=21n
N22n y2 x2 n23 vss nmos_lvt nfin=1 l=21n
N22c n23 o1 vss vss nmos_lvt nfin=1 l=21n
N23p o2 y2 vdd vdd pmos_lvt nfin=1 l=21n
N23c o2 o1 n25 vss nmos_lvt nfin=1 l=21n
N23n n25 y2 vss vss nmos_lvt nfin=1 l=21n
Nf2a y2 win f2 vss nmos_rvt nfin=1 l=21n        $ restart: y2 pulled low (o2 high) while win and clk;
Nf2b f2 clk vss vss nmos_rvt nfin=1 l=21n       $ its clock o1 is forced high, so the precharge is off

* ---- counter cell 3 (clocked by o2) ----
N31p a3 o3 vdd vdd pmos_rvt nfin=1 l=21n
N31c x3 o2 a3 vdd pmos_rvt nfin=1 l=21n
N31n x3 o3 vss vss nmos_rvt nfin=1 l=21n
N32p y3 o2 vdd vdd pmos_lvt nfin=1 l=21n
N32n y3 x3 n33 vss nmos_lvt nfin=1 l=21n
N32c n33 o2 vss vss nmos_lvt nfin=1 l=21n
N33p o3 y3 vdd vdd pmos_lvt nfin=1 l=21n
N33c o3 o2 n35 vss nmos_lvt nfin=1 l=21n
N33n n35 y3 vss vss nmos_lvt nfin=1 l=21n
Nf3a y3 win f3 vss nmos_rvt nfin=1 l=21n        $ restart, as cell 2
Nf3b f3 clk vss vss nmos_rvt nfin=1 l=21n

* ---- counter cell 4 (clocked by o3) ----
N41p a4 o4 vdd vdd pmos_rvt nfin=1 l=21n
N41c x4 o3 a4 vdd pmos_rvt nfin=1 l=21n
N41n x4 o4 vss vss nmos_rvt nfin=1 l=21n
N42p y4 o3 vdd vdd pmos_lvt nfin=1 l=21n
N42n y4 x4 n43 vss nmos_lvt nfin=1 l=21n
N42c n43 o3 vss vss nmos_lvt nfin=1 l=21n
N43p o4 y4 vdd vdd pmos_lvt nfin=1 l=21n
N43c o4 o3 n45 vss nmos_lvt nfin=1 l=21n
N43n n45 y4 vss vss nmos_lvt nfin=1 l=21n
Nf4a y4 win f4 vss nmos_rvt nfin=1 l=21n        $ restart, as cell 2
Nf4b f4 clk vss vss nmos_rvt nfin=1 l=21n

* ---- wire loads on every internal net ----
Cw_refb refb vss {0.15f*wire_scale}
Cw_ra ra vss {0.15f*wire_scale}
Cw_xr xr vss {0.15f*wire_scale}
Cw_nrb nrb vss {0.15f*wire_scale}
Cw_yr yr vss {0.15f*wire_scale}
Cw_nr3 nr3 vss {0.15f*wire_scale}
Cw_holdb holdb vss {0.15f*wire_scale}
Cw_nr5 nr5 vss {0.15f*wire_scale}
Cw_yw yw vss {0.15f*wire_scale}
Cw_b0 b0 vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
Cw_b2 b2 vss {0.15f*wire_scale}
Cw_b3 b3 vss {0.15f*wire_scale}
Cw_b4 b4 vss {0.15f*wire_scale}
Cw_fw fw vss {0.15f*wire_scale}
Cw_fw2 fw2 vss {0.15f*wire_scale}
Cw_ow ow vss {0.15f*wire_scale}
Cw_nw5 nw5 vss {0.15f*wire_scale}
Cw_a0 a0 vss {0.15f*wire_scale}
Cw_a0b a0b vss {0.15f*wire_scale}
Cw_x0 x0 vss {0.15f*wire_scale}
Cw_y0 y0 vss {0.15f*wire_scale}
Cw_n03 n03 vss {0.15f*wire_scale}
Cw_o0 o0 vss {0.15f*wire_scale}
Cw_n05 n05 vss {0.15f*wire_scale}
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_x1 x1 vss {0.15f*wire_scale}
Cw_y1 y1 vss {0.15f*wire_scale}
Cw_n13 n13 vss {0.15f*wire_scale}
Cw_o1 o1 vss {0.15f*wire_scale}
Cw_n15 n15 vss {0.15f*wire_scale}
Cw_f1 f1 vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_x2 x2 vss {0.15f*wire_scale}
Cw_y2 y2 vss {0.15f*wire_scale}
Cw_n23 n23 vss {0.15f*wire_scale}
Cw_o2 o2 vss {0.15f*wire_scale}
Cw_n25 n25 vss {0.15f*wire_scale}
Cw_f2 f2 vss {0.15f*wire_scale}
Cw_a3 a3 vss {0.15f*wire_scale}
Cw_x3 x3 vss {0.15f*wire_scale}
Cw_y3 y3 vss {0.15f*wire_scale}
Cw_n33 n33 vss {0.15f*wire_scale}
Cw_o3 o3 vss {0.15f*wire_scale}
Cw_n35 n35 vss {0.15f*wire_scale}
Cw_f3 f3 vss {0.15f*wire_scale}
Cw_a4 a4 vss {0.15f*wire_scale}
Cw_x4 x4 vss {0.15f*wire_scale}
Cw_y4 y4 vss {0.15f*wire_scale}
Cw_n43 n43 vss {0.15f*wire_scale}
Cw_o4 o4 vss {0.15f*wire_scale}
Cw_n45 n45 vss {0.15f*wire_scale}
Cw_f4 f4 vss {0.15f*wire_scale}
.ends sib_divider
