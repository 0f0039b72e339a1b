* bhandclip: top of the transformer-coupled LC DCO. Wires the cells and the lumped tank.
* In no configuration's cell list: the benches .include it (with cells/tank.sp).
* Pins: VDD VSS IBIAS EN BAND C3 C2 C1 C0 F3 F2 F1 F0 LOIP LOIN LOQP LOQN
* Inner nets that the benches probe: DA DB GA GB T VB CKP CKN NB (GA, GB: the gm gates; GAT, GBT: the
* secondaries' hot ends with the fine bank, joined to the gates through the loop probes)
.subckt bhandclip VDD VSS IBIAS EN BAND C3 C2 C1 C0 F3 F2 F1 F0 LOIP LOIN LOQP LOQN
XTANK DA DB GAT GBT VDD VB tank
* loop probes (0 V): where the benches break the loop in AC to read the loop gain (Middlebrook's
* double injection), as an iprobe would; no effect on any other analysis
VPRA GAT GA 0
VPRB GBT GB 0
XGM DA DB GA GB T VSS gm_pair
XTAIL T NB IBIAS EN VDD VSS tail
XGB VB VDD VSS gbias
XBP DA DB BAND C3 C2 C1 C0 VDD VSS bank_pri
XBS GAT GBT F3 F2 F1 F0 VDD VSS bank_sec
XBUF DA DB CKP CKN NB EN VDD VSS buffer
XDIV CKP CKN LOIP LOIN LOQP LOQN NB EN VDD VSS div2
.ends bhandclip
