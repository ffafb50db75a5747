* sib_finedac: ring supply current I_ring = I_base + d*I_lsb into vring.
* Unit device: pmos_rvt nfin=4 l=84n at about 0.625 uA (Iref/32), deep in weak inversion:
* the output keeps its current down to 0.1 V across it, and l=84n lowers flicker.
* NPD (32 units) is the diode at ibias that sib_bias sinks Iref from.
* Subtractive: NPTOP sources (3200 + 1023 + 32) units into vring; the bit legs NPLk
* (2^k units) flow through PMOS switches NPSk (on when d_k = 0) into x together with the
* always-on leg NPJ0 (32 units); NNJ/NNS mirror that sum J 1:1 out of vring.  So
*   I_ring = (4255 - 32 - sum (1-d_k) 2^k) units = 3200 + d units = 2.0 mA + d * 0.625 uA,
* each bit is switched by one PMOS driven by d_k itself: no inverters.
* RGk: gate line of each switch, 512 kohm / 2^k, so that every switch turns in the same ~25 ps
* (equal RC) and the charges of a major carry cancel; without a gate resistance ngspice
* cannot converge on the branch current of an ideal source driving 512 gates.
* en low pulls ibias to vdd (NPEN): every PMOS leg and hence the NMOS sink turn off.
.subckt sib_finedac vdd vss ibias en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vring
NPD   ibias ibias vdd vdd pmos_rvt nfin=4 m=32   l=84n $ diode, 32 units carry Iref
NPEN  ibias en    vdd vdd pmos_rvt nfin=2 m=1    l=21n $ en low: ibias to vdd, DAC off
NPTOP vring ibias vdd vdd pmos_rvt nfin=4 m=4460 l=84n $ 4255 units (3200 base, 1023 bits, 32 J0) + 205: its Vds is lower than NPD's
NPJ0  x     ibias vdd vdd pmos_rvt nfin=4 m=32   l=84n $ J0 = Iref keeps the NMOS mirror awake at d=1023
NPL0  y0    ibias vdd vdd pmos_rvt nfin=4 m=1    l=84n $ bit legs: 2^k units
NPL1  y1    ibias vdd vdd pmos_rvt nfin=4 m=2    l=84n
NPL2  y2    ibias vdd vdd pmos_rvt nfin=4 m=4    l=84n
NPL3  y3    ibias vdd vdd pmos_rvt nfin=4 m=8    l=84n
NPL4  y4    ibias vdd vdd pmos_rvt nfin=4 m=16   l=84n
NPL5  y5    ibias vdd vdd pmos_rvt nfin=4 m=32   l=84n
NPL6  y6    ibias vdd vdd pmos_rvt nfin=4 m=64   l=84n
NPL7  y7    ibias vdd vdd pmos_rvt nfin=4 m=128  l=84n
NPL8  y8    ibias vdd vdd pmos_rvt nfin=4 m=256  l=84n
NPL9  y9    ibias vdd vdd pmos_rvt nfin=4 m=512  l=84n
NPS0  x     g0    y0  vdd pmos_slvt nfin=1 m=1   l=21n $ switches: on at d_k = 0, 1 fin per unit
NPS1  x     g1    y1  vdd pmos_slvt nfin=1 m=2   l=21n
NPS2  x     g2    y2  vdd pmos_slvt nfin=1 m=4   l=21n
NPS3  x     g3    y3  vdd pmos_slvt nfin=1 m=8   l=21n
NPS4  x     g4    y4  vdd pmos_slvt nfin=1 m=16  l=21n
NPS5  x     g5    y5  vdd pmos_slvt nfin=1 m=32  l=21n
NPS6  x     g6    y6  vdd pmos_slvt nfin=1 m=64  l=21n
NPS7  x     g7    y7  vdd pmos_slvt nfin=1 m=128 l=21n
NPS8  x     g8    y8  vdd pmos_slvt nfin=1 m=256 l=21n
NPS9  x     g9    y9  vdd pmos_slvt nfin=1 m=512 l=21n
NNJ   x     x     vss vss nmos_rvt nfin=4 m=40   l=42n $ J diode: 20 to 660 uA
NNS   vring x     vss vss nmos_rvt nfin=4 m=40   l=42n $ 1:1 sink of J out of vring
RG0   d0    g0    {512k*res_scale}
RG1   d1    g1    {256k*res_scale}
RG2   d2    g2    {128k*res_scale}
RG3   d3    g3    {64k*res_scale}
RG4   d4    g4    {32k*res_scale}
RG5   d5    g5    {16k*res_scale}
RG6   d6    g6    {8k*res_scale}
RG7   d7    g7    {4k*res_scale}
RG8   d8    g8    {2k*res_scale}
RG9   d9    g9    {1k*res_scale}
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
Cx    x     vss {0.15f*wire_scale}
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
.ends
