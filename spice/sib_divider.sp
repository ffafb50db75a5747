.subckt sib_divider vdd vss clk clkb r0 r1 r2 r3 r4 ref sync win div

* ---- reference retime stage: xr = not(sync and not ref), transparent while ckd is low ----
Nck1n ck1 clk vss vss nmos_rvt nfin=1 l=42n     $ ck1 = not clk (clkb one slow gate later): clocks the window's output stage
Nck1p ck1 clk vdd vdd pmos_rvt nfin=1 l=42n
Nck2n ck2 ck1 ck2s vss nmos_rvt nfin=1 l=42n    $ ck2, ckd: the rest of the delay that puts the decision point as late as the
Nck2m ck2s ck1 vss vss nmos_rvt nfin=1 l=42n    $ release allows; long, 1 fin, a series pair on ck2's fall: slow gates that
Nck2p ck2 ck1 vdd vdd pmos_rvt nfin=1 l=42n     $ track the release path's own gate delays, at the least transistor count
Nck3n ckd ck2 vss vss nmos_rvt nfin=4 l=42n     $ 4 fins: gate load that slows ck2's fall (delay at no transistor cost)
Nck3p ckd ck2 vdd vdd pmos_rvt nfin=1 l=21n     $ short single pmos: a sharp rising ckd closes the retime stage (a slow
*                                                 closing edge leaves xr half-risen over a wide span of ref times)
Nrfin refb ref vss vss nmos_slvt nfin=2 l=21n   $ ref input inverter, skewed: refb falls fast (it sets the setup); 3 fins on ref
Nrfip refb ref vdd vdd pmos_rvt nfin=1 l=21n
Nr1pa ra refb vdd vdd pmos_slvt nfin=5 l=21n    $ xr = nand(refb, sync); may rise only while ckd is low
Nr1pb ra sync vdd vdd pmos_rvt nfin=1 l=21n     $ sync is slow (it falls while ref is high): 1 fin
Nr1pc xr ckd ra vdd pmos_slvt nfin=5 l=21n      $ slvt, 5 fins: xr rises fast after refb (short setup) and the stage closes late in ckd's edge
Nr1na xr refb nrb vss nmos_rvt nfin=1 l=21n
Nr1nb nrb sync vss vss nmos_rvt nfin=1 l=21n
Nxk xr wr vdd vdd pmos_rvt nfin=1 l=42n         $ keeper: once wr falls it pulls xr up, so a half-risen xr (ref at the
*                                                 decision point) resolves to a release; weak, and off while wr is high

* ---- window flop (clkb): yw stays high when the state holds N; wr = nand(ow, xr), the counter's restart ----
Nw1p yw clkb vdd vdd pmos_rvt nfin=1 l=21n      $ precharge while clkb is low
Nwr0 yw r0 b0 vss nmos_lvt nfin=2 l=21n         $ branch k: r_k = 1 and b_k = 0 (o<k> high) discharges;
Nwq0 b0 o0 fw2 vss nmos_lvt nfin=2 l=21n         $ static r_k on top keeps b<k> precharged (no charge sharing)
Nwr1 yw r1 b1 vss nmos_lvt nfin=2 l=21n         $ lvt, 2 fins: the 3-high stack discharges yw early in clkb high
Nwq1 b1 o1 fw2 vss nmos_lvt nfin=2 l=21n
Nwr2 yw r2 b2 vss nmos_lvt nfin=2 l=21n
Nwq2 b2 o2 fw2 vss nmos_lvt nfin=2 l=21n
Nwr3 yw r3 b3 vss nmos_lvt nfin=2 l=21n
Nwq3 b3 o3 fw2 vss nmos_lvt nfin=2 l=21n
Nwr4 yw r4 b4 vss nmos_lvt nfin=2 l=21n
Nwq4 b4 o4 fw2 vss nmos_lvt nfin=2 l=21n
Nwc fw2 clkb vss vss nmos_lvt nfin=4 l=21n      $ evaluation foot, shared by five branches; 4 fins: yw falls within ~10 ps
Nw3p ow yw vdd vdd pmos_rvt nfin=1 l=21n        $ stage 3: ow = not yw; 1-fin rvt: ow rises (wr closes) late
Nw3c ow ck1 nw5 vss nmos_lvt nfin=1 l=21n       $ clocked by ck1 (clkb one slow gate later): yw has fallen by then, so ow does not dip
Nw3n nw5 yw vss vss nmos_lvt nfin=1 l=21n
Nwip wr ow vdd vdd pmos_lvt nfin=2 l=21n        $ wr = nand(ow, xr): one period around the due edge, or the hold (xr low);
Nwhp wr xr vdd vdd pmos_rvt nfin=1 l=21n        $ the hold side is static (1 fin)
Nwrn wr ow nwn vss nmos_rvt nfin=1 l=21n        $ pull-down stack, 1-fin rvt
Nwhn nwn xr vss vss nmos_lvt nfin=2 l=21n       $ xr next to ground: a release (ow already high) pulls wr down at once
Nwbn wrb wr vss vss nmos_rvt nfin=1 l=21n       $ wrb = not wr: cell 1's restart pmos
Nwbp wrb wr vdd vdd pmos_rvt nfin=1 l=21n

* ---- tail: extb = not wr, taken while clk is high (low), released while clkb is low and wr low (high):
*      wr's window held to the first clkb fall after the next clk edge ----
Nep1 e1 wr vdd vdd pmos_rvt nfin=1 l=21n
Nep2 extb clkb e1 vdd pmos_rvt nfin=1 l=21n     $ clkb next to extb: rises at the first clkb fall with wr low
Nen1 extb clk en1 vss nmos_rvt nfin=1 l=21n     $ falls while clk and wr are high; a pull-down while wr closes only repeats it
Nen2 en1 wr vss vss nmos_rvt nfin=1 l=21n

* ---- output window: wn = h or wr or the tail in one gate, then two inverters to win;
*      h = the state holds N (static: h = nor over k of r_k and o<k>), so wn = not((r0.o0 + r1.o1 + r2.o2 + r3.o3 + r4.o4) . wrb . extb).
*      The head: wn rises as the count reaches N, a period before the due edge; an increment's ripple
*      only clears bits below the one it sets, so no state on the way to N holds N and the head has no
*      runt. The tail: the first clkb fall after the next clk edge. ----
Nu3r u3 r3 vdd vdd pmos_lvt nfin=2 l=21n        $ pull-up of h: five pairs in series, r_k or o<k> low;
Nu3o u3 o3 vdd vdd pmos_lvt nfin=2 l=21n        $ lvt, 2 fins: the five-high stack sets the head's delay after the ripple
Nu2r u2 r2 u3 vdd pmos_lvt nfin=2 l=21n         $ order vdd, 3, 2, 1, 0, 4, wn: below 16 (r4 = 0) bit 0 is nearest wn,
Nu2o u2 o2 u3 vdd pmos_lvt nfin=2 l=21n         $ and the bit an increment sets lies above the ones it clears, so it never
Nu1r u1 r1 u2 vdd pmos_lvt nfin=2 l=21n         $ joins a charged inner node to wn; at 16 and above bit 4 is next to wn:
Nu1o u1 o1 u2 vdd pmos_lvt nfin=2 l=21n         $ at N = 16 the inner nodes are already high when o4 falls (fast head),
Nu0r u0 r0 u1 vdd pmos_lvt nfin=2 l=21n         $ and the 15-to-16 ripple shares one node onto wn (bit 4 next to wn
Nu0o u0 o0 u1 vdd pmos_lvt nfin=2 l=21n         $ after bit 0..3 shared three: a 0.21 V runt at N = 19)
Nu4r wn r4 u0 vdd pmos_lvt nfin=2 l=21n
Nu4o wn o4 u0 vdd pmos_lvt nfin=2 l=21n
Nop2 wn wrb vdd vdd pmos_rvt nfin=1 l=21n      $ wr's window and the hold (inside the head and the tail)
Nop3 wn extb vdd vdd pmos_rvt nfin=1 l=21n     $ the tail
Non1 wn extb no1 vss nmos_rvt nfin=2 l=21n     $ pull-down: extb (the last to rise) next to wn, then wrb; 2 fins:
Non2 no1 wrb no2 vss nmos_rvt nfin=2 l=21n      $ holds wn down when a ripple joins the stack's charged inner nodes to it
Nh0n no2 r0 h0 vss nmos_rvt nfin=2 l=21n        $ branch k: N needs bit k and the state lacks it (o<k> high); r_k: 2 fins
Nh0m h0 o0 vss vss nmos_rvt nfin=1 l=21n        $ o<k>: 1 fin, light load on the ripple's nodes
Nh1n no2 r1 h1 vss nmos_rvt nfin=2 l=21n
Nh1m h1 o1 vss vss nmos_rvt nfin=1 l=21n
Nh2n no2 r2 h2 vss nmos_rvt nfin=2 l=21n
Nh2m h2 o2 vss vss nmos_rvt nfin=1 l=21n
Nh3n no2 r3 h3 vss nmos_rvt nfin=2 l=21n
Nh3m h3 o3 vss vss nmos_rvt nfin=1 l=21n
Nh4n no2 r4 h4 vss nmos_rvt nfin=2 l=21n
Nh4m h4 o4 vss vss nmos_rvt nfin=1 l=21n
Nwdn wd wn vss vss nmos_slvt nfin=2 l=21n       $ wd = not wn, skewed low (slvt 2 fins against 1 rvt): answers early on the stack's slow rise;
Nwdp wd wn vdd vdd pmos_rvt nfin=1 l=21n        $ win driven by the stack itself rose 0.02 to 0.55 V in 70 ps in the loop (no pulse)
Nwon win wd vss vss nmos_rvt nfin=2 l=21n       $ win = not wd: drives the pulse generator's latch and the wire
Nwop win wd vdd vdd pmos_lvt nfin=3 l=21n       $ 3 fins lvt: the head (rising win) sharp into the latch's 5 fins and wire
Ndvn div win vss vss nmos_rvt nfin=1 l=21n      $ div = not win: one rising edge per N ring periods (at the tail);
Ndvp div win vdd vdd pmos_rvt nfin=1 l=21n      $ drives the wire and one logic input

* ---- counter cell 0 (clk, full rate): toggles; loads b0 = 1 on a clk edge while wr is high ----
N01pa a0 o0 vdd vdd pmos_rvt nfin=2 l=21n       $ stage 1: x0 = nor(o0, wr); 3-high pmos stack, 2 fins
N01pb a0b wr a0 vdd pmos_rvt nfin=2 l=21n
N01pc x0 clk a0b vdd pmos_rvt nfin=2 l=21n
N01na x0 o0 vss vss nmos_rvt nfin=1 l=21n
N01nb x0 wr vss vss nmos_rvt nfin=1 l=21n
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
Nf1a f1 wrb vdd vdd pmos_rvt nfin=1 l=21n       $ restart: o1 forced high while wr and clk are high;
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
Nf2a y2 wr f2 vss nmos_rvt nfin=1 l=21n        $ restart: y2 pulled low (o2 high) while wr and clk;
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
Nf3a y3 wr f3 vss nmos_rvt nfin=1 l=21n        $ restart, as cell 2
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
Nf4a y4 wr f4 vss nmos_rvt nfin=1 l=21n        $ restart, as cell 2
Nf4b f4 clk vss vss nmos_rvt nfin=1 l=21n

* ---- wire loads on every internal net ----
Cw_ck1 ck1 vss {0.15f*wire_scale}
Cw_ck2 ck2 vss {0.15f*wire_scale}
Cw_ck2s ck2s vss {0.15f*wire_scale}
Cw_ckd ckd vss {0.15f*wire_scale}
Cw_refb refb vss {0.15f*wire_scale}
Cw_ra ra vss {0.15f*wire_scale}
Cw_xr xr vss {0.15f*wire_scale}
Cw_nrb nrb vss {0.15f*wire_scale}
Cw_yw yw vss {0.15f*wire_scale}
Cw_b0 b0 vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
Cw_b2 b2 vss {0.15f*wire_scale}
Cw_b3 b3 vss {0.15f*wire_scale}
Cw_b4 b4 vss {0.15f*wire_scale}
Cw_fw2 fw2 vss {0.15f*wire_scale}
Cw_ow ow vss {0.15f*wire_scale}
Cw_nw5 nw5 vss {0.15f*wire_scale}
Cw_nwn nwn vss {0.15f*wire_scale}
Cw_wr wr vss {0.15f*wire_scale}
Cw_wrb wrb vss {0.15f*wire_scale}
Cw_h0 h0 vss {0.15f*wire_scale}
Cw_h1 h1 vss {0.15f*wire_scale}
Cw_h2 h2 vss {0.15f*wire_scale}
Cw_h3 h3 vss {0.15f*wire_scale}
Cw_h4 h4 vss {0.15f*wire_scale}
Cw_wn wn vss {0.15f*wire_scale}
Cw_wd wd vss {0.15f*wire_scale}
Cw_u0 u0 vss {0.15f*wire_scale}
Cw_u1 u1 vss {0.15f*wire_scale}
Cw_u2 u2 vss {0.15f*wire_scale}
Cw_u3 u3 vss {0.15f*wire_scale}
Cw_e1 e1 vss {0.15f*wire_scale}
Cw_extb extb vss {0.15f*wire_scale}
Cw_en1 en1 vss {0.15f*wire_scale}
Cw_no1 no1 vss {0.15f*wire_scale}
Cw_no2 no2 vss {0.15f*wire_scale}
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
