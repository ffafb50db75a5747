.subckt sib_bias vdd vss en ibias
NP2  gn    ibias vdd vdd pmos_rvt  nfin=4 m=32  l=84n $ 1:1 copy of the DAC diode: Iref into NN2
NN2  gn    gn    vss vss nmos_rvt  nfin=2 m=40  l=42n $ diode, 80 fins: 0.25 uA/fin, weak inversion
NN1  ibias gn    s   vss nmos_rvt  nfin=4 m=200 l=42n $ output, 10 x NN2's fins: dVgs = n VT ln 10
NNR  s     en    vss vss nmos_slvt nfin=2 m=1   l=42n $ triode resistor ~3.3 kohm, gate on en (off when low); slvt for overdrive
RST  en    gn    {1.5Meg*res_scale}                   $ start-up trickle; holds gn at 0 when en low
Cgn  gn    vss   {0.15f*wire_scale}
Cs   s     vss   {0.15f*wire_scale}
.ends
