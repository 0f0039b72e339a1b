* tail: bias of the DCO (drawn core). IBIAS (50 uA from the bench's iref) flows into the diode MD;
* its gate is filtered by RF-CF onto the gate NG of the long-channel tail device MT. The EN switch
* ME sits in MT's current path (drain side), so EN moves no slow node: NB and NG stay biased while EN
* is low (DR7), and the tail current starts within a few ns of EN. A small capacitor from the inverted
* EN onto NG cancels the charge that the tail device's channel moves onto NG at the EN edge.
.subckt tail T NB IBIAS EN VDD VSS
* reference diode: 50 uA at about 0.53 V (typ); L = 1 um for matching and low flicker noise
XMD IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* NB, the bias for the buffer and divider branches: rppd 10 kohm and 2 pF (8 MHz) keep their
* switching off the reference
XRN IBIAS NB VSS rppd w=0.5u l=19u b=0
XCN NB VSS cap_cmim w=36u l=36u
* filter: rppd 30 kohm (0.5 um wide) and 20 pF of cap_cmim plus MT's own gate capacitance (about 8 pF)
* put the corner near 190 kHz, well under the 1 MHz offset
XRF IBIAS NG VSS rppd w=0.5u l=57u b=0
XCF NG VSS cap_cmim w=115u l=115u
* tail device: 266 x the diode (1064 um, L = 1 um) for 13.3 mA: 14 mA drove VDG to 3.34 V at
* fast_cold (stress bench); saturated above about 0.25 V
XMT ND NG VSS VSS sg13_lv_nmos w=1064u l=1u ng=112
* EN switch in series on the drain side: 320 um at L 0.13 um, about 2 ohm on, 30 mV at 13.3 mA.
* On the drain side MT's source never moves; EN still moves NG through MT's Cgd and its channel
* charge (compensated by XCC below).
XME T ENB2 ND VSS sg13_lv_nmos w=320u l=0.13u ng=32
* EN buffer: two inverters drive the switch's 0.3 pF gate in well under 1 ns
XI1P ENB1 EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XI1N ENB1 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XI2P ENB2 ENB1 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
XI2N ENB2 ENB1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
* charge compensation: when EN rises, MT leaves triode for saturation and its channel charge lifts NG
* (+25 mV at typ, relaxing with the filter's 0.84 us: amplitude drifted 1% over 200 ns at fast_hot).
* ENB1 falls at the same edge and pulls the opposite charge through CC. Design run at typ (120 ns): NG
* +25 mV with no CC, +7.7 mV with 0.5 pF, +2.5 mV with 0.65 pF; 0.72 pF nulls it at typ.
XCC NG ENB1 cap_cmim w=21.9u l=21.9u
.ends tail
