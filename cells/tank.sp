* tank: the two 1:2 step-up transformers of the DCO, lumped, outside the drawn core.
* TA: primary VDD -> DA, secondary VB -> GB.  TB: primary VDD -> DB, secondary VB -> GA.
* Each drain drives the opposite gate in phase (dotted ends are the hot ends DA/GB and DB/GA), so the
* cross-coupled gm pair closes a positive loop in differential mode.
*   Lp = 0.35 nH   (secondary's own resonance with the gate-side C kept >= 1.4 f_max, DR5)
*   Ls = 4 Lp      (1:2 turns ratio, n = 2)
*   k  = 0.75      (stated coupling factor)
*   Qp = 15, Qs = 22 at 4 GHz and 27 C: series R = 2 pi 4 GHz L / Q; tc1 = 3.8e-3/K (TopMetal2, process
*   specification 2.13), referred to ngspice's nominal 27 C.
*   Winding capacitance to ground, lumped at the hot ends: 30 fF primary, 20 fF secondary.
.subckt tank DA DB GA GB VDD VB
.param lp=0.35n ls='4*lp' kc=0.75
.param rsp='2*3.14159265*4e9*lp/15' rss='2*3.14159265*4e9*ls/22'
* transformer TA (DA -> GB)
LPA NPA VDD {lp}
RPA DA NPA {rsp} tc1=3.8e-3
LSB NSB VB {ls}
RSB GB NSB {rss} tc1=3.8e-3
KA LPA LSB {kc}
CWPA DA 0 30f
CWSB GB 0 20f
* transformer TB (DB -> GA)
LPB NPB VDD {lp}
RPB DB NPB {rsp} tc1=3.8e-3
LSA NSA VB {ls}
RSA GA NSA {rss} tc1=3.8e-3
KB LPB LSA {kc}
CWPB DB 0 30f
CWSA GA 0 20f
.ends tank
