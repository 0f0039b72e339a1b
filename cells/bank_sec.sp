* bank_sec: fine capacitor units on the secondary (gate) side of the bhandclip tank (DR4, FC3).
* Each unit is differential: GA - MIM Ca - na - lv NMOS switch - nb - MIM Ca - GB, with a MIM Cs
* across the switch (na to nb). A bit at 1 turns the switch off (capacitor out).
* In DM the middle of Cs and the switch is a virtual ground, so a side is Ca in series with 2 Cs
* (off) or with half the switch's Ron (on): the same DM step as the first cut's ground-referred unit
* (Ca 12.6 fF in series with Cb 16 fF to VSS), while in CM only the parasitics of na and nb (junctions,
* bottom plates, bias resistors) reach ground: the first cut's units put 97 to 158 fF a gate to ground
* and held the CM root at 0.65 to 0.71 of 2 f0 (FC3).
* Off, na and nb each swing Ca / (Ca + 2 Cs + parasitics), about a third of the gate swing, in
* antiphase about VM = VDD/2: the switch sees twice that between drain and source (about 1.3 V at the
* largest gate swing), and each node stays within -0.3 to 1.65 V (DR4).
* Weights by unit count: F3 8, F2 4, F1 2, F0 1; each unit is its own instance, as the
* layout draws it (a unit's na and nb are its own; LVS sees one instance a unit).

* One unit. Off-node bias: na, nb at VM when off, at VL = VDD/6 when on (VGS = 5/6 VDD). The switch gate
* is fed through 65 kohm (typ): in DM it is a virtual ground by symmetry, and in CM it follows na and nb,
* so the channel adds no capacitance to ground when the unit is on.
.subckt bank_sec_unit GA GB G BN VSS n=1
XCA GA NA cap_cmim w=2.9u l=2.9u m={n} $ Ca 12.6 fF: dC about 4 fF a side a unit at 4 GHz; bottom plate on na
XCB GB NB cap_cmim w=2.9u l=2.9u m={n} $ mirror of XCA
XCS NA NB cap_cmim w=2.31u l=2.31u m={n} $ Cs 8 fF across the switch: 2 Cs = the first cut's Cb 16 fF a side, so na, nb swing a third of the gate
XM NA GI NB VSS sg13_lv_nmos w=8u l=0.13u ng=2 m={n} $ Ron ~80 ohm, 40 ohm a side in DM: Q(on) above the first cut's 48 (typ)
XRG G GI VSS rhigh w=0.5u l=20u b=0 m={n} $ 65k typ, 43k at fast_hot >> 1/(w Cgg) 2.5k at 4 GHz: gate follows CM
XRA BN NA VSS rhigh w=0.5u l=20u b=0 m={n} $ 65k typ, 43k at fast_hot (rppd's 96 um: 49k, 44k): off-unit Q (about 50 at 49k) grows with R, 4% less at fast_hot; rhigh: a fifth of rppd's area and C
XRB BN NB VSS rhigh w=0.5u l=20u b=0 m={n} $ mirror of XRA
.ends bank_sec_unit

.subckt bank_sec GA GB F3 F2 F1 F0 VDD VSS
* fixed differential C3 across GA-GB: 0 for now; it goes here (1.5 fF/um2)
*XC3FIX GA GB cap_cmim w=10u l=10u
* mid rail VM = VDD/2 for the off nodes: leakage load only, so high resistance. Phase noise (hi FF, every
* unit off, typ, first cut's units): VM pushes +2.75 MHz/V, 17.8 nV/rtHz at 1 MHz: -149 dBc/Hz
* low rail VL = VDD/6 for the on nodes: an on unit's na and nb have no DC path to VSS but the bias
* resistors, so they follow the gate's common mode through Ca; held at 0 V they forward-biased the
* switch junction by 0.38 V at slow_cold, 1.26 V, lo 00 (stress bench; row 0.3 V)
XRVM1 VDD VM VSS rppd w=0.5u l=77u b=0 $ 40k: 15 uA divider current with XRVM2 and XRVL
XRVM2 VM VL VSS rppd w=0.5u l=51u b=0 $ 26.7k: VM = VDD/2
XRVL VL VSS VSS rppd w=0.5u l=25.8u b=0 $ 13.4k: VL = VDD/6, 0.2 V at 1.2 V
XCVM VM VSS cap_cmim w=10u l=10u $ 0.15 pF holds VM while off nodes recharge at a code change
XCVL VL VSS cap_cmim w=10u l=10u $ 0.15 pF holds VL at a code change
* driver for F3: g_f3 = NOT F3 (switch gates), bn_f3 = VM when F3 = 1 (off), VL when F3 = 0 (on)
XMP1_f3 g_f3 F3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ static load is resistor-fed gates only
XMN1_f3 g_f3 F3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ static load is resistor-fed gates only
XMP2_f3 bn_f3 g_f3 VM VM sg13_lv_pmos w=2u l=0.13u ng=1 $ source at VM, own n-well; supplies junction leakage only
XMN2_f3 bn_f3 g_f3 VL VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds on-unit nodes at VL
* driver for F2: g_f2 = NOT F2 (switch gates), bn_f2 = VM when F2 = 1 (off), VL when F2 = 0 (on)
XMP1_f2 g_f2 F2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN1_f2 g_f2 F2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP2_f2 bn_f2 g_f2 VM VM sg13_lv_pmos w=2u l=0.13u ng=1
XMN2_f2 bn_f2 g_f2 VL VSS sg13_lv_nmos w=1u l=0.13u ng=1
* driver for F1: g_f1 = NOT F1 (switch gates), bn_f1 = VM when F1 = 1 (off), VL when F1 = 0 (on)
XMP1_f1 g_f1 F1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN1_f1 g_f1 F1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP2_f1 bn_f1 g_f1 VM VM sg13_lv_pmos w=2u l=0.13u ng=1
XMN2_f1 bn_f1 g_f1 VL VSS sg13_lv_nmos w=1u l=0.13u ng=1
* driver for F0: g_f0 = NOT F0 (switch gates), bn_f0 = VM when F0 = 1 (off), VL when F0 = 0 (on)
XMP1_f0 g_f0 F0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN1_f0 g_f0 F0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP2_f0 bn_f0 g_f0 VM VM sg13_lv_pmos w=2u l=0.13u ng=1
XMN2_f0 bn_f0 g_f0 VL VSS sg13_lv_nmos w=1u l=0.13u ng=1
* units: one instance a unit (a bit of k units is k lines)
XU_f3_0 GA GB g_f3 bn_f3 VSS bank_sec_unit
XU_f3_1 GA GB g_f3 bn_f3 VSS bank_sec_unit
XU_f3_2 GA GB g_f3 bn_f3 VSS bank_sec_unit
XU_f3_3 GA GB g_f3 bn_f3 VSS bank_sec_unit
XU_f3_4 GA GB g_f3 bn_f3 VSS bank_sec_unit
XU_f3_5 GA GB g_f3 bn_f3 VSS bank_sec_unit
XU_f3_6 GA GB g_f3 bn_f3 VSS bank_sec_unit
XU_f3_7 GA GB g_f3 bn_f3 VSS bank_sec_unit
XU_f2_0 GA GB g_f2 bn_f2 VSS bank_sec_unit
XU_f2_1 GA GB g_f2 bn_f2 VSS bank_sec_unit
XU_f2_2 GA GB g_f2 bn_f2 VSS bank_sec_unit
XU_f2_3 GA GB g_f2 bn_f2 VSS bank_sec_unit
XU_f1_0 GA GB g_f1 bn_f1 VSS bank_sec_unit
XU_f1_1 GA GB g_f1 bn_f1 VSS bank_sec_unit
XU_f0_0 GA GB g_f0 bn_f0 VSS bank_sec_unit
.ends bank_sec
