.subckt sib_finedac vdd vss ibias en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vring
NPD   ibias ibias vdd vdd pmos_rvt  nfin=4 m=128  l=84n $ diode, 128 units carry Iref: closes sib_bias's loop
NPTOP k     gp    vdd vdd pmos_rvt  nfin=4 m=4930 l=84n $ 4223 units; its Vds is ~75 mV, so 17% more fins than units
NPK   vring vcas  k   vdd pmos_slvt nfin=4 m=625  l=42n $ cascode, ~1 uA/fin: small gate-drain capacitance, gain ~40
NPV   vcas  vcas  vdd vdd pmos_slvt nfin=12 m=1   l=42n $ 39 uA at ~3x NPK's density: NPTOP's Vds = 75 mV (~3 VT, tracks VT)
RV    vcas  vss   {10k*res_scale}                       $ 39 uA: 1/gm ~ 0.7 kohm; its spread moves vcas by ~5 mV
CVC   vcas  vdd   {3p*cap_scale}                        $ holds vcas against vring's steps through NPK's Cgd
RF    ibias gp    {10k*res_scale}                       $ gate filter: the mirrors' gate leakage (~8 nA at ss) drops < 0.1 mV, 0.2 % of the current
CF    gp    vdd   {20p*cap_scale}                       $ pole ~0.7 MHz: the bias's noise 30 dB down at 20 MHz; metal, not MOS (its leakage would cross RF)
NPB   ibias tb    gp    vdd pmos_slvt nfin=4 m=32  l=21n $ start-up bypass of RF: on until tb passes ibias - |Vt|, ~150 ns after en
RTB   en    tb    {800k*res_scale}                      $ bypass timer: 320 ns
CTB   tb    vss   {0.4p*cap_scale}
NPC   gn    gp    vdd vdd pmos_rvt  nfin=4 m=121  l=84n $ Iref to the legs' line (121 of 128: its Vds is higher than NPD's)
NNC   gn    gn    vss vss nmos_rvt  nfin=4 m=128  l=84n $ legs' diode, 128 units: line gain <= 8, tau ~ 0.2 ns
NNL0  y0    gn    vss vss nmos_rvt  nfin=4 m=1    l=84n $ bit legs: 2^k units of 0.625 uA, weak inversion; l=84n for matching and flicker
NNL1  y1    gn    vss vss nmos_rvt  nfin=4 m=2    l=84n
NNL2  y2    gn    vss vss nmos_rvt  nfin=4 m=4    l=84n
NNL3  y3    gn    vss vss nmos_rvt  nfin=4 m=8    l=84n
NNL4  y4    gn    vss vss nmos_rvt  nfin=4 m=16   l=84n
NNL5  y5    gn    vss vss nmos_rvt  nfin=4 m=32   l=84n
NNL6  y6    gn    vss vss nmos_rvt  nfin=4 m=64   l=84n
NNT1  yt1   gn    vss vss nmos_rvt  nfin=4 m=128  l=84n $ segments 1-7 (d9..d7 >= j): 128 units each, the same device as bit 7 was
NNT2  yt2   gn    vss vss nmos_rvt  nfin=4 m=128  l=84n
NNT3  yt3   gn    vss vss nmos_rvt  nfin=4 m=128  l=84n
NNT4  yt4   gn    vss vss nmos_rvt  nfin=4 m=128  l=84n
NNT5  yt5   gn    vss vss nmos_rvt  nfin=4 m=128  l=84n
NNT6  yt6   gn    vss vss nmos_rvt  nfin=4 m=128  l=84n
NNT7  yt7   gn    vss vss nmos_rvt  nfin=4 m=128  l=84n
NPS0  y0    g0    vring vdd pmos_slvt nfin=1 m=1   l=21n $ switches: on at a low line (subtractive: I = 3200 + d units); a fin per 4 units, small Cgd
NPS1  y1    g1    vring vdd pmos_slvt nfin=1 m=1   l=21n
NPS2  y2    g2    vring vdd pmos_slvt nfin=1 m=1   l=21n
NPS3  y3    g3    vring vdd pmos_slvt nfin=1 m=2   l=21n
NPS4  y4    g4    vring vdd pmos_slvt nfin=1 m=4   l=21n
NPS5  y5    g5    vring vdd pmos_slvt nfin=1 m=8   l=21n
NPS6  y6    g6    vring vdd pmos_slvt nfin=1 m=16  l=21n
NPT1  yt1   gt1   vring vdd pmos_slvt nfin=1 m=32  l=21n $ 32 fins: 4 units a fin, as the binary bits
NPT2  yt2   gt2   vring vdd pmos_slvt nfin=1 m=32  l=21n
NPT3  yt3   gt3   vring vdd pmos_slvt nfin=1 m=32  l=21n
NPT4  yt4   gt4   vring vdd pmos_slvt nfin=1 m=32  l=21n
NPT5  yt5   gt5   vring vdd pmos_slvt nfin=1 m=32  l=21n
NPT6  yt6   gt6   vring vdd pmos_slvt nfin=1 m=32  l=21n
NPT7  yt7   gt7   vring vdd pmos_slvt nfin=1 m=32  l=21n
NND0  vdd   dg0    y0    vss nmos_lvt  nfin=1 m=1   l=21n $ dumps: on at a high line, hold y near vring: a switch does not recharge its drain (every leg, bits 0-3 too)
NND1  vdd   dg1    y1    vss nmos_lvt  nfin=1 m=1   l=21n
NND2  vdd   dg2    y2    vss nmos_lvt  nfin=1 m=1   l=21n
NND3  vdd   dg3    y3    vss nmos_lvt  nfin=1 m=2   l=21n
NND4  vdd   dg4    y4    vss nmos_lvt  nfin=1 m=4   l=21n
NND5  vdd   dg5    y5    vss nmos_lvt  nfin=1 m=8   l=21n
NND6  vdd   dg6    y6    vss nmos_lvt  nfin=1 m=16  l=21n
NDT1  vdd   dgt1   yt1   vss nmos_lvt  nfin=1 m=32  l=21n
NDT2  vdd   dgt2   yt2   vss nmos_lvt  nfin=1 m=32  l=21n
NDT3  vdd   dgt3   yt3   vss nmos_lvt  nfin=1 m=32  l=21n
NDT4  vdd   dgt4   yt4   vss nmos_lvt  nfin=1 m=32  l=21n
NDT5  vdd   dgt5   yt5   vss nmos_lvt  nfin=1 m=32  l=21n
NDT6  vdd   dgt6   yt6   vss nmos_lvt  nfin=1 m=32  l=21n
NDT7  vdd   dgt7   yt7   vss nmos_lvt  nfin=1 m=32  l=21n
NPA0  hb0   d0    vdd   vdd pmos_rvt  nfin=1  l=21n $ bits 0-6: two inverters, the decoder's two gate delays (rvt: leakage)
NNA0  hb0   d0    vss   vss nmos_rvt  nfin=1  l=21n
NPA1  hb1   d1    vdd   vdd pmos_rvt  nfin=1  l=21n
NNA1  hb1   d1    vss   vss nmos_rvt  nfin=1  l=21n
NPA2  hb2   d2    vdd   vdd pmos_rvt  nfin=1  l=21n
NNA2  hb2   d2    vss   vss nmos_rvt  nfin=1  l=21n
NPA3  hb3   d3    vdd   vdd pmos_rvt  nfin=1  l=21n
NNA3  hb3   d3    vss   vss nmos_rvt  nfin=1  l=21n
NPA4  hb4   d4    vdd   vdd pmos_rvt  nfin=1  l=21n
NNA4  hb4   d4    vss   vss nmos_rvt  nfin=1  l=21n
NPA5  hb5   d5    vdd   vdd pmos_rvt  nfin=1  l=21n
NNA5  hb5   d5    vss   vss nmos_rvt  nfin=1  l=21n
NPA6  hb6   d6    vdd   vdd pmos_rvt  nfin=1  l=21n
NNA6  hb6   d6    vss   vss nmos_rvt  nfin=1  l=21n
NPB0  r0    hb0   vdd   vdd pmos_rvt  nfin=1  l=21n $ output inverters: bits 0-5 at 1 fin, slowed to bit 6's edge by RG
NNB0  r0    hb0   vss   vss nmos_rvt  nfin=1  l=21n
NPB1  r1    hb1   vdd   vdd pmos_rvt  nfin=1  l=21n
NNB1  r1    hb1   vss   vss nmos_rvt  nfin=1  l=21n
NPB2  r2    hb2   vdd   vdd pmos_rvt  nfin=1  l=21n
NNB2  r2    hb2   vss   vss nmos_rvt  nfin=1  l=21n
NPB3  r3    hb3   vdd   vdd pmos_rvt  nfin=1  l=21n
NNB3  r3    hb3   vss   vss nmos_rvt  nfin=1  l=21n
NPB4  r4    hb4   vdd   vdd pmos_rvt  nfin=1  l=21n
NNB4  r4    hb4   vss   vss nmos_rvt  nfin=1  l=21n
NPB5  r5    hb5   vdd   vdd pmos_rvt  nfin=1  l=21n
NNB5  r5    hb5   vss   vss nmos_rvt  nfin=1  l=21n
NPB6  g6    hb6   vdd   vdd pmos_rvt  nfin=2  l=21n $ bit 6: 32 load fins; 2 p fins to 1 n: its rise as fast as its fall
NNB6  g6    hb6   vss   vss nmos_rvt  nfin=1  l=21n
NPN1a n1a   d9    vdd   vdd pmos_rvt  nfin=6  l=21n $ ht1 = nor3(d7, d8, d9): three in series at 6 fins, the drive of a 2-fin inverter
NPN1b n1b   d8    n1a   vdd pmos_rvt  nfin=6  l=21n
NPN1c ht1   d7    n1b   vdd pmos_rvt  nfin=6  l=21n
NNN1a ht1   d9    vss   vss nmos_rvt  nfin=2  l=21n
NNN1b ht1   d8    vss   vss nmos_rvt  nfin=2  l=21n
NNN1c ht1   d7    vss   vss nmos_rvt  nfin=2  l=21n
NPN2a n2a   d9    vdd   vdd pmos_rvt  nfin=4  l=21n $ ht2 = nor2(d8, d9)
NPN2b ht2   d8    n2a   vdd pmos_rvt  nfin=4  l=21n
NNN2a ht2   d9    vss   vss nmos_rvt  nfin=2  l=21n
NNN2b ht2   d8    vss   vss nmos_rvt  nfin=2  l=21n
NPN3a n3a   d9    vdd   vdd pmos_rvt  nfin=4  l=21n $ ht3 = aoi21(d9; d8, d7): not (d9 or d8 and d7)
NPN3b ht3   d8    n3a   vdd pmos_rvt  nfin=4  l=21n
NPN3c ht3   d7    n3a   vdd pmos_rvt  nfin=4  l=21n
NNN3a ht3   d9    vss   vss nmos_rvt  nfin=2  l=21n
NNN3b ht3   d8    n3b   vss nmos_rvt  nfin=4  l=21n
NNN3c n3b   d7    vss   vss nmos_rvt  nfin=4  l=21n
NPN4  ht4   d9    vdd   vdd pmos_rvt  nfin=2  l=21n $ ht4 = not d9
NNN4  ht4   d9    vss   vss nmos_rvt  nfin=2  l=21n
NPN5a ht5   d9    vdd   vdd pmos_rvt  nfin=2  l=21n $ ht5 = oai21(d9; d8, d7): not (d9 and (d8 or d7))
NPN5b n5a   d8    vdd   vdd pmos_rvt  nfin=4  l=21n
NPN5c ht5   d7    n5a   vdd pmos_rvt  nfin=4  l=21n
NNN5a ht5   d9    n5b   vss nmos_rvt  nfin=4  l=21n
NNN5b n5b   d8    vss   vss nmos_rvt  nfin=4  l=21n
NNN5c n5b   d7    vss   vss nmos_rvt  nfin=4  l=21n
NPN6a ht6   d9    vdd   vdd pmos_rvt  nfin=4  l=21n $ ht6 = nand2(d9, d8); it also drives gt7's nor2: drive 4
NPN6b ht6   d8    vdd   vdd pmos_rvt  nfin=4  l=21n
NNN6a ht6   d9    n6a   vss nmos_rvt  nfin=8  l=21n
NNN6b n6a   d8    vss   vss nmos_rvt  nfin=8  l=21n
NPN7  hd7   d7    vdd   vdd pmos_rvt  nfin=3  l=21n $ hd7 = not d7, for gt7 = nor2(hd7, ht6): a nand3's 3-high stack fell 4-7 ps late
NNN7  hd7   d7    vss   vss nmos_rvt  nfin=3  l=21n
NPO1  gt1   ht1   vdd   vdd pmos_rvt  nfin=4  l=21n $ segment lines: 64 load fins, twice bit 6's inverter (4 p, 2 n): the same edges
NNO1  gt1   ht1   vss   vss nmos_rvt  nfin=2  l=21n
NPO2  gt2   ht2   vdd   vdd pmos_rvt  nfin=4  l=21n
NNO2  gt2   ht2   vss   vss nmos_rvt  nfin=2  l=21n
NPO3  gt3   ht3   vdd   vdd pmos_rvt  nfin=4  l=21n
NNO3  gt3   ht3   vss   vss nmos_rvt  nfin=2  l=21n
NPO4  gt4   ht4   vdd   vdd pmos_rvt  nfin=4  l=21n
NNO4  gt4   ht4   vss   vss nmos_rvt  nfin=2  l=21n
NPO5  gt5   ht5   vdd   vdd pmos_rvt  nfin=4  l=21n
NNO5  gt5   ht5   vss   vss nmos_rvt  nfin=2  l=21n
NPO6  gt6   ht6   vdd   vdd pmos_rvt  nfin=4  l=21n
NNO6  gt6   ht6   vss   vss nmos_rvt  nfin=2  l=21n
NPO7a n7o   hd7   vdd   vdd pmos_rvt  nfin=8  l=21n $ gt7 = nor2(hd7, ht6) = d9 d8 d7: two gates from every input, as the other lines
NPO7b gt7   ht6   n7o   vdd pmos_rvt  nfin=8  l=21n
NNO7a gt7   hd7   vss   vss nmos_rvt  nfin=2  l=21n
NNO7b gt7   ht6   vss   vss nmos_rvt  nfin=2  l=21n
RG0   r0    g0    {50k*res_scale}                       $ bits 0-5 slowed to bit 6's edge (measured at tt): a carry's charges cancel
RG1   r1    g1    {50k*res_scale}
RG2   r2    g2    {50k*res_scale}
RG3   r3    g3    {35k*res_scale}
RG4   r4    g4    {20k*res_scale}
RG5   r5    g5    {10k*res_scale}
RD0   g0    dg0   {320k*res_scale}                      $ dump gates lag their line, 320k/m (~15 ps): a dump lets go after its switch closed, y is not refilled from vring
Cdg0  dg0   vss {0.15f*wire_scale}
RD1   g1    dg1   {320k*res_scale}
Cdg1  dg1   vss {0.15f*wire_scale}
RD2   g2    dg2   {320k*res_scale}
Cdg2  dg2   vss {0.15f*wire_scale}
RD3   g3    dg3   {160k*res_scale}
Cdg3  dg3   vss {0.15f*wire_scale}
RD4   g4    dg4   {80k*res_scale}
Cdg4  dg4   vss {0.15f*wire_scale}
RD5   g5    dg5   {40k*res_scale}
Cdg5  dg5   vss {0.15f*wire_scale}
RD6   g6    dg6   {20k*res_scale}
Cdg6  dg6   vss {0.15f*wire_scale}
RDt1  gt1   dgt1  {10k*res_scale}
Cdgt1 dgt1  vss {0.15f*wire_scale}
RDt2  gt2   dgt2  {10k*res_scale}
Cdgt2 dgt2  vss {0.15f*wire_scale}
RDt3  gt3   dgt3  {10k*res_scale}
Cdgt3 dgt3  vss {0.15f*wire_scale}
RDt4  gt4   dgt4  {10k*res_scale}
Cdgt4 dgt4  vss {0.15f*wire_scale}
RDt5  gt5   dgt5  {10k*res_scale}
Cdgt5 dgt5  vss {0.15f*wire_scale}
RDt6  gt6   dgt6  {10k*res_scale}
Cdgt6 dgt6  vss {0.15f*wire_scale}
RDt7  gt7   dgt7  {10k*res_scale}
Cdgt7 dgt7  vss {0.15f*wire_scale}
Cg0   g0    vss {0.15f*wire_scale}
Cg1   g1    vss {0.15f*wire_scale}
Cg2   g2    vss {0.15f*wire_scale}
Cg3   g3    vss {0.15f*wire_scale}
Cg4   g4    vss {0.15f*wire_scale}
Cg5   g5    vss {0.15f*wire_scale}
Cg6   g6    vss {0.15f*wire_scale}
Cgt1  gt1   vss {0.15f*wire_scale}
Cgt2  gt2   vss {0.15f*wire_scale}
Cgt3  gt3   vss {0.15f*wire_scale}
Cgt4  gt4   vss {0.15f*wire_scale}
Cgt5  gt5   vss {0.15f*wire_scale}
Cgt6  gt6   vss {0.15f*wire_scale}
Cgt7  gt7   vss {0.15f*wire_scale}
Cy0   y0    vss {0.15f*wire_scale}
Cy1   y1    vss {0.15f*wire_scale}
Cy2   y2    vss {0.15f*wire_scale}
Cy3   y3    vss {0.15f*wire_scale}
Cy4   y4    vss {0.15f*wire_scale}
Cy5   y5    vss {0.15f*wire_scale}
Cy6   y6    vss {0.15f*wire_scale}
Cyt1  yt1   vss {0.15f*wire_scale}
Cyt2  yt2   vss {0.15f*wire_scale}
Cyt3  yt3   vss {0.15f*wire_scale}
Cyt4  yt4   vss {0.15f*wire_scale}
Cyt5  yt5   vss {0.15f*wire_scale}
Cyt6  yt6   vss {0.15f*wire_scale}
Cyt7  yt7   vss {0.15f*wire_scale}
Chb0  hb0   vss {0.15f*wire_scale}                     $ the decoder's nets: the local wire load
Chb1  hb1   vss {0.15f*wire_scale}
Chb2  hb2   vss {0.15f*wire_scale}
Chb3  hb3   vss {0.15f*wire_scale}
Chb4  hb4   vss {0.15f*wire_scale}
Chb5  hb5   vss {0.15f*wire_scale}
Chb6  hb6   vss {0.15f*wire_scale}
Cr0   r0    vss {0.15f*wire_scale}
Cr1   r1    vss {0.15f*wire_scale}
Cr2   r2    vss {0.15f*wire_scale}
Cr3   r3    vss {0.15f*wire_scale}
Cr4   r4    vss {0.15f*wire_scale}
Cr5   r5    vss {0.15f*wire_scale}
Cht1  ht1   vss {0.15f*wire_scale}
Cht2  ht2   vss {0.15f*wire_scale}
Cht3  ht3   vss {0.15f*wire_scale}
Cht4  ht4   vss {0.15f*wire_scale}
Cht5  ht5   vss {0.15f*wire_scale}
Cht6  ht6   vss {0.15f*wire_scale}
Chd7  hd7   vss {0.15f*wire_scale}
Cn1a  n1a   vss {0.15f*wire_scale}
Cn1b  n1b   vss {0.15f*wire_scale}
Cn2a  n2a   vss {0.15f*wire_scale}
Cn3a  n3a   vss {0.15f*wire_scale}
Cn3b  n3b   vss {0.15f*wire_scale}
Cn5a  n5a   vss {0.15f*wire_scale}
Cn5b  n5b   vss {0.15f*wire_scale}
Cn6a  n6a   vss {0.15f*wire_scale}
Cn7o  n7o   vss {0.15f*wire_scale}
Ck    k     vss {0.15f*wire_scale}
Cvcas vcas  vss {0.15f*wire_scale}
Cgn   gn    vss {0.15f*wire_scale}
Cwgp  gp    vss {0.15f*wire_scale}
Cwtb  tb    vss {0.15f*wire_scale}
.ends
