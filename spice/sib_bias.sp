* sib_bias: MOS-only self-biased current reference for the fine DAC (beta multiplier in
* weak inversion whose resistor is a triode MOS).
* Iref (20 uA at tt) is sunk out of ibias by NN1.  The PMOS half of the loop is the fine
* DAC's diode at ibias (sib_finedac NPD, pmos_rvt nfin=4 m=32 l=84n), which NP2 copies 1:1
* into NN2.  NN1 has 10 x NN2's fins at the same current, so its gate-source voltage is
* lower by about n*VT*ln(10) = 65 mV; that sits across NNR, a triode slvt NMOS whose gate
* is en.  No ideal resistor defines the current: VT/R_on stays within about -13%/+18%
* over ss/ff (hot raises VT, cold raises the mobility), and en low opens NNR.
* RST, from en, starts the loop: its 0.27 uA trickle is 1.3% of NN2's current, so its
* +-20% spread moves Iref by about 0.3%; with en low it holds gn at 0 (no current).
.subckt sib_bias vdd vss en ibias
NP2  gn    ibias vdd vdd pmos_rvt  nfin=4 m=32  l=84n $ 1:1 copy of the DAC diode: Iref into NN2
NN2  gn    gn    vss vss nmos_rvt  nfin=2 m=40  l=42n $ diode, 80 fins: 0.25 uA/fin, weak inversion
NN1  ibias gn    s   vss nmos_rvt  nfin=4 m=200 l=42n $ output, 10 x NN2's fins: dVgs = n VT ln 10
NNR  s     en    vss vss nmos_slvt nfin=2 m=1   l=42n $ triode resistor ~3.3 kohm; slvt for overdrive
RST  en    gn    {1.5Meg*res_scale}                   $ start-up trickle; holds gn at 0 when en low
Cgn  gn    vss   {0.15f*wire_scale}
Cs   s     vss   {0.15f*wire_scale}
.ends
