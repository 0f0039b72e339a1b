* bhandclip: top of the transformer-coupled LC DCO. Wires the cells, the lumped tank and the routes
* of the drawn core.
* In no configuration's cell list: the benches .include it (with cells/tank.sp and cells/core_routes.sp).
* Pins: VDD VSS IBIAS EN BAND C3 C2 C1 C0 F3 F2 F1 F0 LOIP LOIN LOQP LOQN
* Inner nets that the benches probe: DA DB GA GB T VB CKP CKN NB. DA and DB are the primaries' hot ends
* (the transformer terminals), GA and GB the gate side of the loop probes; GAT and GBT are the
* secondaries' hot ends. DAC, DBC, GAC and GBC are the drawn core's pins, behind the routes' inductance
* and resistance (cells/core_routes.sp, generated from the layout). VSSC is the drains' ground
* capacitors' return, joined to VSS through its drawn L and R (the same file).
.subckt bhandclip VDD VSS IBIAS EN BAND C3 C2 C1 C0 F3 F2 F1 F0 LOIP LOIN LOQP LOQN
XTANK DA DB GAT GBT VDD VB tank
* loop probes (0 V): where the benches break the loop in AC to read the loop gain (Middlebrook's
* double injection), as an iprobe would; no effect on any other analysis
VPRA GAT GA 0
VPRB GBT GB 0
XRT DA DB GA GB DAC DBC GAC GBC VSS VSSC core_routes
XCORE VDD VSS IBIAS EN NB BAND C3 C2 C1 C0 F3 F2 F1 F0 DAC DBC GAC GBC T VSSC core
XGB VB VDD VSS gbias
XBUF DA DB CKP CKN NB EN VDD VSS buffer
XDIV CKP CKN LOIP LOIN LOQP LOQN NB EN VDD VSS div2
.ends bhandclip
