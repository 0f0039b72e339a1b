* buffer: resistor-loaded CML buffer from the tank drains to the divider clock
* DA, DB: tank drains (DC at VDD, antiphase sine 0.5 to 1.1 V per side, 3.3 to 4.5 GHz)
* CKP, CKN: differential clock to div2 (CKP in phase with DA)
* NB: gate of the oscillator's reference diode (sg13_lv_nmos w=4.3u l=1u, 50 uA)
* EN: CMOS level, high = on; low = no current in any branch of the cell
.subckt buffer DA DB CKP CKN NB EN VDD VSS

* local bias branch: NB drives one small copy only, so that the large tail gate sits on a
* local node NT; a 240u x 1u tail on NB itself dumped its channel charge into NB at EN and
* the currents overshot by 25%, relaxing over more than 20 ns (en_typ.sp)
XMB0  PB NB VSS VSS   sg13_lv_nmos w=4.3u l=1u ng=1   ; k=1 copy of the reference diode MD (its W and L): 50 uA
XMB0E PD EN PB VSS    sg13_lv_nmos w=4u l=0.13u ng=1  ; EN switch on the copy's drain: the copy's channel barely changes at EN
XP0   PD PD VDD VDD   sg13_lv_pmos w=4u l=0.5u ng=1   ; PMOS diode, 50 uA
XP1   NT PD VDD VDD   sg13_lv_pmos w=16u l=0.5u ng=4  ; x4: 200 uA into the local diode; NT within 1.2% 4 ns after EN (typ)
XMD   NT NT VSS VSS   sg13_lv_nmos w=12u l=0.5u ng=2  ; local diode, 200 uA; same L as the tail for the ratio
* gate bias VGB = VDD - 50 uA x 2.3 kohm: holds the pair's drains above its gates' CM
* (VGB tracks VDD as the load CM does) and the tail node near 0.2 V at slow_cold
XMV   VGB NT VSS VSS  sg13_lv_nmos w=3u l=0.5u ng=1   ; 1/4 of XMD: 50 uA
XRUP  VDD VGB VSS     rppd w=0.5u l=4.2u b=0          ; 2.3 kohm

* AC coupling: Cc with the gate-side capacitance makes a divider of about 0.33, so that the
* largest drain swing (hi FF at slow_cold, 1.26 V, on the drawn core) keeps the gate below 1.65 V
* to VSS (the worst lv pair; 1.582 V, where 28 fF read 1.686: design failures 88), the least drain
* swing (00 at fast_hot) still gives the divider its clock (below), and each drain sees about 15 fF
XCA   DA GA cap_cmim w=3.6u l=3.6u                    ; 20 fF, top plate (PLUS) on the tank side
XCB   DB GB cap_cmim w=3.6u l=3.6u                    ; 20 fF, matched to XCA
XRGA  GA VGB VSS rppd w=0.5u l=15u b=0                ; 7.8 kohm: high-pass corner near 300 MHz with Cc and the gate (hand figure)
XRGB  GB VGB VSS rppd w=0.5u l=15u b=0                ; 7.8 kohm, matched to XRGA

* differential pair and loads: the least clock, lo 00 at fast_hot, is 0.71 V pp (a cycle's least, the
* tune bench), where div2 alone needs 0.55 V pp of sine at that carrier (design failures 147)
XM1   CKN GA CS VSS   sg13_lv_nmos w=24u l=0.13u ng=8 ; 1.5 mA per side at balance with the tail node near 0.2 V at slow_cold
XM2   CKP GB CS VSS   sg13_lv_nmos w=24u l=0.13u ng=8 ; matched to XM1
XRL1  VDD CKN VSS     rppd w=4u l=2.6u b=0            ; 186 ohm (typ): 0.56 V steered swing, clock CM near VDD - 0.26 V
XRL2  VDD CKP VSS     rppd w=4u l=2.6u b=0            ; matched to XRL1

* tail: 15 x the local diode, EN switch on its drain
XME   CS EN CT VSS    sg13_lv_nmos w=60u l=0.13u ng=12 ; EN switch: CS - CT about 70 mV at 3 mA (typ)
XMT   CT NT VSS VSS   sg13_lv_nmos w=180u l=0.5u ng=18 ; 15 x XMD: 3 mA; L 0.5u keeps NT's load small

.ends buffer
