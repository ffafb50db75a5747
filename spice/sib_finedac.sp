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
NNL7  y7    gn    vss vss nmos_rvt  nfin=4 m=128  l=84n
NNL8  y8    gn    vss vss nmos_rvt  nfin=4 m=256  l=84n
NNL9  y9    gn    vss vss nmos_rvt  nfin=4 m=512  l=84n
NPS0  y0    g0    vring vdd pmos_slvt nfin=1 m=1   l=21n $ switches: on at d_k = 0 (subtractive: I = 3200 + d units); a fin per 4 units, small Cgd
NPS1  y1    g1    vring vdd pmos_slvt nfin=1 m=1   l=21n
NPS2  y2    g2    vring vdd pmos_slvt nfin=1 m=1   l=21n
NPS3  y3    g3    vring vdd pmos_slvt nfin=1 m=2   l=21n
NPS4  y4    g4    vring vdd pmos_slvt nfin=1 m=4   l=21n
NPS5  y5    g5    vring vdd pmos_slvt nfin=1 m=8   l=21n
NPS6  y6    g6    vring vdd pmos_slvt nfin=1 m=16  l=21n
NPS7  y7    g7    vring vdd pmos_slvt nfin=1 m=32  l=21n
NPS8  y8    g8    vring vdd pmos_slvt nfin=1 m=64  l=21n
NPS9  y9    g9    vring vdd pmos_slvt nfin=1 m=128 l=21n
NND4  vdd   g4    y4    vss nmos_lvt  nfin=1 m=4   l=21n $ dumps: on at d_k = 1, hold y_k near vring: a carry does not recharge the drains
NND5  vdd   g5    y5    vss nmos_lvt  nfin=1 m=8   l=21n
NND6  vdd   g6    y6    vss nmos_lvt  nfin=1 m=16  l=21n
NND7  vdd   g7    y7    vss nmos_lvt  nfin=1 m=32  l=21n
NND8  vdd   g8    y8    vss nmos_lvt  nfin=1 m=64  l=21n
NND9  vdd   g9    y9    vss nmos_lvt  nfin=1 m=128 l=21n
RG0   d0    g0    {64k*res_scale}                       $ 64 kohm / 2^k: every bit turns in 10-20 ps, a carry's charges cancel
RG1   d1    g1    {32k*res_scale}
RG2   d2    g2    {16k*res_scale}
RG3   d3    g3    {8k*res_scale}
RG4   d4    g4    {4k*res_scale}
RG5   d5    g5    {2k*res_scale}
RG6   d6    g6    {1k*res_scale}
RG7   d7    g7    {500*res_scale}
RG8   d8    g8    {250*res_scale}
RG9   d9    g9    {125*res_scale}
Cg0   g0    vss {0.15f*wire_scale}
Cg1   g1    vss {0.15f*wire_scale}
Cg2   g2    vss {0.15f*wire_scale}
Cg3   g3    vss {0.15f*wire_scale}
Cg4   g4    vss {0.15f*wire_scale}
Cg5   g5    vss {0.15f*wire_scale}
Cg6   g6    vss {0.15f*wire_scale}
Cg7   g7    vss {0.15f*wire_scale}
Cg8   g8    vss {0.15f*wire_scale}
Cg9   g9    vss {0.15f*wire_scale}
Cy0   y0    vss {0.15f*wire_scale}
Cy1   y1    vss {0.15f*wire_scale}
Cy2   y2    vss {0.15f*wire_scale}
Cy3   y3    vss {0.15f*wire_scale}
Cy4   y4    vss {0.15f*wire_scale}
Cy5   y5    vss {0.15f*wire_scale}
Cy6   y6    vss {0.15f*wire_scale}
Cy7   y7    vss {0.15f*wire_scale}
Cy8   y8    vss {0.15f*wire_scale}
Cy9   y9    vss {0.15f*wire_scale}
Ck    k     vss {0.15f*wire_scale}
Cvcas vcas  vss {0.15f*wire_scale}
Cgn   gn    vss {0.15f*wire_scale}
Cwgp  gp    vss {0.15f*wire_scale}
Cwtb  tb    vss {0.15f*wire_scale}
.ends
