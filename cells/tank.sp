* tank: the two 1:2 step-up transformers of the DCO, lumped, outside the drawn core.
* TA: primary VDD -> DA, secondary VB -> GB.  TB: primary VDD -> DB, secondary VB -> GA.
* Each drain drives the opposite gate in phase (dotted ends are the hot ends DA/GB and DB/GA), so the
* cross-coupled gm pair closes a positive loop in differential mode.
*   Lp = 0.3028 nH (the drain split, RV7): with the ground-referred capacitance at the drains (a fixed MIM
*                  and the BAND ground units) the tank's CM root sits near 2 f0; 0.35 nH put the root
*                  below the window with the same DM tuning. The secondaries' own resonance (Ls with
*                  the 24-finger pair's gates) reads 4.58 to 4.69 GHz, 1.05 to 1.18 of f at FF (tune
*                  benches on the schematic, sec_res_ratio), under the plan's 1.4 (DR5): open.
*   Ls = 4 Lp      (1:2 turns ratio, n = 2)
*   k  = 0.75      (stated coupling factor)
*   Qp = 15, Qs = 22 at 4 GHz and 27 C: series R = 2 pi 4 GHz L / Q, referred to ngspice's nominal 27 C.
*   Winding loss against temperature: tc1 = 2.3e-3/K. TopMetal2's resistivity moves 3.8e-3/K (process
*   specification 2.13), but at 4 GHz its skin depth (about 1.3 to 1.4 um) is about half its 3 um
*   thickness, so the current crowds into a layer that thickens as rho rises: R follows rho to a power
*   between 0.5 (a conductor thick against the skin depth, R ~ sqrt(rho)) and 0.7 (the field not yet
*   fully crowded). The law chosen is R ~ rho^0.6, the middle of that range: tc1 = 0.6 x 3.8e-3 =
*   2.3e-3/K (linear in T about 27 C; rho^0.6 against its linear form differs under 1% of R from -40
*   to 85 C). The DC figure would have flattered the cold corners' Q by 10 to 16%.
*   Winding capacitance to ground, lumped at the hot ends: 30 fF primary, 20 fF secondary.
.subckt tank DA DB GA GB VDD VB
.param lp=0.3028n ls='4*lp' kc=0.75
.param rsp='2*3.14159265*4e9*lp/15' rss='2*3.14159265*4e9*ls/22'
* transformer TA (DA -> GB)
LPA NPA VDD {lp}
RPA DA NPA {rsp} tc1=2.3e-3
LSB NSB VB {ls}
RSB GB NSB {rss} tc1=2.3e-3
KA LPA LSB {kc}
CWPA DA 0 30f
CWSB GB 0 20f
* transformer TB (DB -> GA)
LPB NPB VDD {lp}
RPB DB NPB {rsp} tc1=2.3e-3
LSA NSA VB {ls}
RSA GA NSA {rss} tc1=2.3e-3
KB LPB LSA {kc}
CWPB DB 0 30f
CWSA GA 0 20f
.ends tank
