* tail: bias of the DCO (drawn core). IBIAS (50 uA from the bench's iref) flows into the diode MD;
* its gate is filtered by RF-CF onto the gate NG of the long-channel tail device MT. The EN switch
* ME sits in MT's current path (drain side), so EN moves no slow node: NB and NG stay biased while EN
* is low (DR7), and the tail current starts within a few ns of EN. A MOS capacitor MCC, switched by
* the inverted EN, takes back from NG the channel charge that MT gives up when it leaves triode at EN.
* Pushing at hi FF, typ (a DC step in a settled transient, first cut): MT's gate -0.66 GHz/V, the
* tail current -13.3 GHz/A. First cut's NG: 3.55 nV/rtHz at 1 MHz (.noise at the EN op; RF's thermal
* noise 3.2 of it), about -116 dBc/Hz by pushing; MT's drain noise 54 pA/rtHz (39 of it 1/f),
* about -127 dBc/Hz.
.subckt tail T NB IBIAS EN VDD VSS
* reference diode: 50 uA at about 0.51 V (typ); L = 1 um for matching and low flicker noise. W 4.3 um
* (4 before): with the units' bias resistors in rhigh the tank's wiring capacitance fell and the swing
* rose, VDG to 3.339 V at hi FF, slow_cold, 1.26 V (row 3.3); W 4.2 and 4.4 um read 3.25 and 3.17 V
* there (stress bench, hi FF alone, design failures 146)
XMD IBIAS IBIAS VSS VSS sg13_lv_nmos w=4.3u l=1u ng=1
* NB, the bias for the buffer and divider branches: rppd 10 kohm and 2 pF (8 MHz) keep their
* switching off the reference
XRN IBIAS NB VSS rppd w=0.5u l=19u b=0
XCN NB VSS cap_cmim w=25.5u l=25.5u m=2 $ 2 pF as two units (<= 30 um a side)
* filter: past its pole NG's noise is RF's thermal noise sqrt(4kT/RF) over w C, so RF large and C
* large (PR3: >= 20 dB under the first cut's 30 kohm and 20 pF at 1 MHz). RF rhigh 1.0 Mohm (0.75 at
* bcs, 1.25 at wcs), C = CF 65 pF + MT's gate and MCC (about 10 pF): NG 0.26 nV/rtHz at 1 MHz at typ,
* 0.25 at slow_hot (.noise at the EN op, hi FF), -22.7 and -23.1 dB. Pole about 2 kHz. No DC flows
* in RF but the gates' leakage (MT and MCC, about 6 nA at typ): NG sits 6 mV under IBIAS.
XRF IBIAS NG VSS rhigh w=0.5u l=34u b=9
XCF NG VSS cap_cmim w=30u l=30u m=48 $ 48 units of 30 um, 65 pF
* tail device: the diode's W/L x 275 for 13 mA in oscillation (typ; 14 mA drove VDG to 3.34 V at
* fast_cold); 1100 um rather than 266 x 4 um makes up the 6 mV of gate leakage drop across RF.
* In oscillation MT's drain sits at about 0.2 V on average (typ), at the edge of saturation.
* L = 2 um (W 2200 um) cut its 1/f noise 6 dB in a design run, but at VDS 0.2 V it gave 7% less
* current, four times the gate leakage (16 mV across RF) and twice the drain capacitance at T.
* Drain split (RV7): 90 fingers (900 um, the diode's W/L x 209 with MD at 4.3 um; x 225, about 10.6 mA at typ, with MD at 4 um): the restored drain
* peaks higher over VDD, and with 110 fingers VDG reached 3.515 V at hi FF, slow_cold, 1.26 V (stress
* bench on the schematic; row 3.3 V) and the bank's off switches 1.730 V (row 1.65). At the EN operating
* point MT is in triode, so the start-up loop gain hardly moves (design failures 97).
XMT ND NG VSS VSS sg13_lv_nmos w=900u l=1u ng=90
* EN switch in series on the drain side: 320 um at L 0.13 um, about 2 ohm on, 30 mV at 13 mA.
* On the drain side MT's source never moves; EN still moves NG through MT's channel charge (MCC).
XME T ENB2 ND VSS sg13_lv_nmos w=320u l=0.13u ng=32
* EN buffer: two inverters drive the switch's 0.3 pF gate in well under 1 ns
XI1P ENB1 EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XI1N ENB1 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XI2P ENB2 ENB1 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
XI2N ENB2 ENB1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
* charge compensation: at EN MT goes from triode at VDS = 0 to saturation and gives up about a third
* of its channel charge onto NG (+36 to +40 mV with 1 Mohm and 65 pF; tail alone, T held at 0.231 V).
* MCC, the same device and L with its source and drain on ENB3, inverts when ENB3 falls at EN and takes
* the same kind of charge back, so it tracks MT's Vth and Cox over the corners, where the first cut's
* 0.72 pF MIM nulled typ only. Design run (tail alone, T held at 0.231 V, EN at 20 ns, NG's step at
* 50 to 60 ns): +0.20 mV typ, +0.22 slow_cold, +0.42 fast_cold, -0.65 slow_hot, 0.00 fast_hot
* (260 um: +0.60 typ, -0.24 slow_hot, +0.84 fast_cold); MT then carries 13.16 mA at typ.
* ENB3's own inverter: its NMOS is wide so that its channel noise, coupled through MCC, stays small
* (0.026 nV/rtHz at NG).
XI3P ENB3 EN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XI3N ENB3 EN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMCC ENB3 NG ENB3 VSS sg13_lv_nmos w=220u l=1u ng=22 $ scaled with MT (270 um for 1100 um), not re-run on the tail alone
.ends tail
