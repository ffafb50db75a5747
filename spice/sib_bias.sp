.subckt sib_bias vdd vss en ibias
NP2  gn    ibias vdd vdd pmos_rvt  nfin=4 m=128 l=84n $ 1:1 copy of the DAC diode: Iref into NN2
NN2  gn    gn    vss vss nmos_rvt  nfin=2 m=160 l=42n $ diode, 320 fins: 0.25 uA/fin, weak inversion
NN1  ibias gn    s   vss nmos_rvt  nfin=4 m=800 l=42n $ output, 10 x NN2's fins: dVgs = n VT ln 10
NNR  s     en    vss vss nmos_slvt nfin=2 m=4   l=42n $ triode resistor ~0.8 kohm, gate on en (off when low); Iref ~80 uA, 4x for the DAC mirror's noise
RST  en    gn    {1.5Meg*res_scale}                   $ start-up trickle; holds gn at 0 when en low
NPU  kg    tk    en  vdd pmos_rvt  nfin=1 m=1   l=84n $ kick gate: high from en until tk passes en - |Vt|
RTK  en    tk    {250k*res_scale}                     $ kick timer: 75 ns, the kick ends 40-70 ns after en
CTK  tk    vss   {0.3p*cap_scale}
RKG  kg    vss   {200k*res_scale}                     $ holds the kick off
NK   ibias kg    vss vss nmos_rvt  nfin=2 m=6   l=21n $ kick: a few Iref pull ibias and the DAC's 20 pF gate filter down; NPD's diode bounds the overshoot
Cgn  gn    vss   {0.15f*wire_scale}
Cs   s     vss   {0.15f*wire_scale}
Cwkg kg    vss   {0.15f*wire_scale}
Cwtk tk    vss   {0.15f*wire_scale}
.ends
