.subckt sib_ilcm vdd vss ref bias_en inj_en sync cnt_en cnt_clr
+ r0 r1 r2 r3 r4 b0 b1 b2 b3 t0 t1 t2 t3 t4 t5
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ early div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ f0 f1 f2 f3 f4 f5 f6 f7 g0 g1 g2 g3 g4 g5 g6 g7
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7

* bias and fine DAC into the ring's supply
xbias vdd vss bias_en ibias sib_bias
xdac vdd vss ibias bias_en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vring sib_finedac

* ring with its band bank and injection on stage 0
xring vdd vss vring inj injb b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 sib_ring

* pulse generator: injection pulse gated by win, strobe delayed by the trim code
xpg vdd vss ref win inj_en t0 t1 t2 t3 t4 t5 inj injb strobe sib_pulsegen

* eight output buffers, each with its identical tap
xob0 vdd vss p0 ck0 tp0 sib_outbuf
xob1 vdd vss p1 ck1 tp1 sib_outbuf
xob2 vdd vss p2 ck2 tp2 sib_outbuf
xob3 vdd vss p3 ck3 tp3 sib_outbuf
xob4 vdd vss p4 ck4 tp4 sib_outbuf
xob5 vdd vss p5 ck5 tp5 sib_outbuf
xob6 vdd vss p6 ck6 tp6 sib_outbuf
xob7 vdd vss p7 ck7 tp7 sib_outbuf

* divider on the taps: clk = tp0 (timed with p0's FALLING edge), clkb = tp4. The window
* centres about 70 ps after the clk edge it counts (tap about 35 ps, divider about 36 ps at
* tt), and the reference leads p0's rising edge by the zero-pull point (about 63 ps) when
* locked; counting on p0's falling edge puts the window's centre within about 10 ps of the
* reference edge. Counting on p0's rising edge (tp4, the first cut) put the reference at
* the window's opening edge, where no pulse came (loop calibration run at tt).
xdiv vdd vss tp0 tp4 r0 r1 r2 r3 r4 ref sync win div sib_divider

* counter and eight-phase capture on the taps (p_k input = tp_{k+4})
xcnt vdd vss tp4 tp4 tp5 tp6 tp7 tp0 tp1 tp2 tp3 ref cnt_en cnt_clr
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 f0 f1 f2 f3 f4 f5 f6 f7 g0 g1 g2 g3 g4 g5 g6 g7 sib_counter

* bang-bang detector on p0/p4, sampling at the strobe
xpd vdd vss strobe p0 p4 early sib_bbpd
* dummies of one BBPD input device on the other six phases, so that every phase carries the
* same load: the input device (pmos_lvt nfin=2 l=21n) with source and drain on the strobe,
* which copies its gate capacitance in both strobe states and its kick at the strobe edge
Ndum1 strobe p1 strobe vdd pmos_lvt nfin=2 l=21n
Ndum2 strobe p2 strobe vdd pmos_lvt nfin=2 l=21n
Ndum3 strobe p3 strobe vdd pmos_lvt nfin=2 l=21n
Ndum5 strobe p5 strobe vdd pmos_lvt nfin=2 l=21n
Ndum6 strobe p6 strobe vdd pmos_lvt nfin=2 l=21n
Ndum7 strobe p7 strobe vdd pmos_lvt nfin=2 l=21n

* wire loads between blocks (0.5 fF) and on ref (1 fF)
Cw_ref ref vss {1f*wire_scale}
Cw_ibias ibias vss {0.5f*wire_scale}
Cw_vring vring vss {0.5f*wire_scale}
Cw_inj inj vss {0.5f*wire_scale}
Cw_injb injb vss {0.5f*wire_scale}
Cw_strobe strobe vss {0.5f*wire_scale}
Cw_win win vss {0.5f*wire_scale}
Cw_early early vss {0.5f*wire_scale}
Cw_div div vss {0.5f*wire_scale}
Cw_p0 p0 vss {0.5f*wire_scale}
Cw_p1 p1 vss {0.5f*wire_scale}
Cw_p2 p2 vss {0.5f*wire_scale}
Cw_p3 p3 vss {0.5f*wire_scale}
Cw_p4 p4 vss {0.5f*wire_scale}
Cw_p5 p5 vss {0.5f*wire_scale}
Cw_p6 p6 vss {0.5f*wire_scale}
Cw_p7 p7 vss {0.5f*wire_scale}
Cw_tp0 tp0 vss {0.5f*wire_scale}
Cw_tp1 tp1 vss {0.5f*wire_scale}
Cw_tp2 tp2 vss {0.5f*wire_scale}
Cw_tp3 tp3 vss {0.5f*wire_scale}
Cw_tp4 tp4 vss {0.5f*wire_scale}
Cw_tp5 tp5 vss {0.5f*wire_scale}
Cw_tp6 tp6 vss {0.5f*wire_scale}
Cw_tp7 tp7 vss {0.5f*wire_scale}
Cw_ck0 ck0 vss {0.5f*wire_scale}
Cw_ck1 ck1 vss {0.5f*wire_scale}
Cw_ck2 ck2 vss {0.5f*wire_scale}
Cw_ck3 ck3 vss {0.5f*wire_scale}
Cw_ck4 ck4 vss {0.5f*wire_scale}
Cw_ck5 ck5 vss {0.5f*wire_scale}
Cw_ck6 ck6 vss {0.5f*wire_scale}
Cw_ck7 ck7 vss {0.5f*wire_scale}
* logic-to-analog bits and counter outputs: nets between the logic and the blocks
Cw_bias_en bias_en vss {0.5f*wire_scale}
Cw_inj_en inj_en vss {0.5f*wire_scale}
Cw_sync sync vss {0.5f*wire_scale}
Cw_cnt_en cnt_en vss {0.5f*wire_scale}
Cw_cnt_clr cnt_clr vss {0.5f*wire_scale}
Cw_r0 r0 vss {0.5f*wire_scale}
Cw_r1 r1 vss {0.5f*wire_scale}
Cw_r2 r2 vss {0.5f*wire_scale}
Cw_r3 r3 vss {0.5f*wire_scale}
Cw_r4 r4 vss {0.5f*wire_scale}
Cw_b0 b0 vss {0.5f*wire_scale}
Cw_b1 b1 vss {0.5f*wire_scale}
Cw_b2 b2 vss {0.5f*wire_scale}
Cw_b3 b3 vss {0.5f*wire_scale}
Cw_t0 t0 vss {0.5f*wire_scale}
Cw_t1 t1 vss {0.5f*wire_scale}
Cw_t2 t2 vss {0.5f*wire_scale}
Cw_t3 t3 vss {0.5f*wire_scale}
Cw_t4 t4 vss {0.5f*wire_scale}
Cw_t5 t5 vss {0.5f*wire_scale}
Cw_d0 d0 vss {0.5f*wire_scale}
Cw_d1 d1 vss {0.5f*wire_scale}
Cw_d2 d2 vss {0.5f*wire_scale}
Cw_d3 d3 vss {0.5f*wire_scale}
Cw_d4 d4 vss {0.5f*wire_scale}
Cw_d5 d5 vss {0.5f*wire_scale}
Cw_d6 d6 vss {0.5f*wire_scale}
Cw_d7 d7 vss {0.5f*wire_scale}
Cw_d8 d8 vss {0.5f*wire_scale}
Cw_d9 d9 vss {0.5f*wire_scale}
Cw_q0 q0 vss {0.5f*wire_scale}
Cw_q1 q1 vss {0.5f*wire_scale}
Cw_q2 q2 vss {0.5f*wire_scale}
Cw_q3 q3 vss {0.5f*wire_scale}
Cw_q4 q4 vss {0.5f*wire_scale}
Cw_q5 q5 vss {0.5f*wire_scale}
Cw_q6 q6 vss {0.5f*wire_scale}
Cw_q7 q7 vss {0.5f*wire_scale}
Cw_q8 q8 vss {0.5f*wire_scale}
Cw_q9 q9 vss {0.5f*wire_scale}
Cw_f0 f0 vss {0.5f*wire_scale}
Cw_f1 f1 vss {0.5f*wire_scale}
Cw_f2 f2 vss {0.5f*wire_scale}
Cw_f3 f3 vss {0.5f*wire_scale}
Cw_f4 f4 vss {0.5f*wire_scale}
Cw_f5 f5 vss {0.5f*wire_scale}
Cw_f6 f6 vss {0.5f*wire_scale}
Cw_f7 f7 vss {0.5f*wire_scale}
Cw_g0 g0 vss {0.5f*wire_scale}
Cw_g1 g1 vss {0.5f*wire_scale}
Cw_g2 g2 vss {0.5f*wire_scale}
Cw_g3 g3 vss {0.5f*wire_scale}
Cw_g4 g4 vss {0.5f*wire_scale}
Cw_g5 g5 vss {0.5f*wire_scale}
Cw_g6 g6 vss {0.5f*wire_scale}
Cw_g7 g7 vss {0.5f*wire_scale}
.ends sib_ilcm
