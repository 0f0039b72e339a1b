* bank_sec: fine capacitor units on the secondary (gate) side of the bhandclip tank (DR4).
* Each unit, on each side: gate - MIM Ca - n - MIM Cb - VSS, lv NMOS switch from n to VSS across Cb.
* Off, n sees Ca/(Ca+Cb') of the gate swing (Cb' = Cb + switch + bias resistor, about Cb + 9 fF):
* a third with Ca 12.6 fF and Cb 16 fF, so that n stays within -0.3 to 1.65 V about VM = VDD/2 at the
* largest gate swing. A bit at 1 turns the switch off (capacitor out).
* Every unit is ground-referred: its whole C, on or off, is C to ground on its gate.
* First sizing (Ca 10 fF, Cb 6.6 fF), unit and bank benches at 4 GHz, typ: Con 10.5 fF, Coff 6.5 fF,
* dC 4.06 fF, Q(on) 48 (slow_hot 35); 158 fF a gate at F=0, 97 fF at F=15. There n swung 0.39 of the
* gate, and the stress bench found the off switches' junction forward-biased by 0.34 V at slow_cold,
* 1.26 V. The resized unit (Ca 12.6 fF, Cb 16 fF) keeps dC near 4 fF by Ca^2/(Ca+Cb'); its figures
* come from the tune and stress benches, not from a new unit bench.
.subckt bank_sec GA GB F3 F2 F1 F0 VDD VSS
* fixed differential C3 across GA-GB: 0 for now; it goes here (1.5 fF/um2)
*XC3FIX GA GB cap_cmim w=10u l=10u
* mid-rail VM = VDD/2 for the off nodes: leakage load only, so high resistance
XRVM1 VDD VM VSS rppd w=0.5u l=77u b=0 $ 40k: 15 uA divider current with XRVM2
XRVM2 VM VSS VSS rppd w=0.5u l=77u b=0 $ 40k: VM = VDD/2
XCVM VM VSS cap_cmim w=10u l=10u $ 0.15 pF holds VM while off nodes recharge at a code change
* driver for F3: g_f3 = NOT F3 (switch gates, direct: holds an off gate at 0 V against Cgd), bn_f3 = VM when F3 = 1, 0 when F3 = 0
XMP1_f3 g_f3 F3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ drives up to 16 switch gates of 8u x 0.13u (F3)
XMN1_f3 g_f3 F3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ low-ohm hold of the off gates against Cgd kick
XMP2_f3 bn_f3 g_f3 VM VM sg13_lv_pmos w=2u l=0.13u ng=1 $ source at VM, own n-well; supplies junction leakage only
XMN2_f3 bn_f3 g_f3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds on-unit nodes at 0 V
* driver for F2: g_f2 = NOT F2 (switch gates, direct: holds an off gate at 0 V against Cgd), bn_f2 = VM when F2 = 1, 0 when F2 = 0
XMP1_f2 g_f2 F2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ drives up to 16 switch gates of 8u x 0.13u (F3)
XMN1_f2 g_f2 F2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ low-ohm hold of the off gates against Cgd kick
XMP2_f2 bn_f2 g_f2 VM VM sg13_lv_pmos w=2u l=0.13u ng=1 $ source at VM, own n-well; supplies junction leakage only
XMN2_f2 bn_f2 g_f2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds on-unit nodes at 0 V
* driver for F1: g_f1 = NOT F1 (switch gates, direct: holds an off gate at 0 V against Cgd), bn_f1 = VM when F1 = 1, 0 when F1 = 0
XMP1_f1 g_f1 F1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ drives up to 16 switch gates of 8u x 0.13u (F3)
XMN1_f1 g_f1 F1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ low-ohm hold of the off gates against Cgd kick
XMP2_f1 bn_f1 g_f1 VM VM sg13_lv_pmos w=2u l=0.13u ng=1 $ source at VM, own n-well; supplies junction leakage only
XMN2_f1 bn_f1 g_f1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds on-unit nodes at 0 V
* driver for F0: g_f0 = NOT F0 (switch gates, direct: holds an off gate at 0 V against Cgd), bn_f0 = VM when F0 = 1, 0 when F0 = 0
XMP1_f0 g_f0 F0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ drives up to 16 switch gates of 8u x 0.13u (F3)
XMN1_f0 g_f0 F0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ low-ohm hold of the off gates against Cgd kick
XMP2_f0 bn_f0 g_f0 VM VM sg13_lv_pmos w=2u l=0.13u ng=1 $ source at VM, own n-well; supplies junction leakage only
XMN2_f0 bn_f0 g_f0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds on-unit nodes at 0 V
XCA_f31a GA n_f3a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f31a n_f3a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XM_f3a n_f3a g_f3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=8 $ Ron ~80 ohm (6.3 ohm at 100u): Q(on) 48 typ, 35 slow_hot
XRN_f3a bn_f3 n_f3a VSS rppd w=0.5u l=96u b=0 m=8 $ 50k: off-unit Q about 50
XCA_f32a GA n_f3a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f32a n_f3a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f33a GA n_f3a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f33a n_f3a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f34a GA n_f3a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f34a n_f3a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f35a GA n_f3a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f35a n_f3a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f36a GA n_f3a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f36a n_f3a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f37a GA n_f3a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f37a n_f3a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f38a GA n_f3a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f38a n_f3a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f21a GA n_f2a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f21a n_f2a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XM_f2a n_f2a g_f2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=4 $ Ron ~80 ohm (6.3 ohm at 100u): Q(on) 48 typ, 35 slow_hot
XRN_f2a bn_f2 n_f2a VSS rppd w=0.5u l=96u b=0 m=4 $ 50k: off-unit Q about 50
XCA_f22a GA n_f2a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f22a n_f2a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f23a GA n_f2a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f23a n_f2a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f24a GA n_f2a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f24a n_f2a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f11a GA n_f1a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f11a n_f1a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XM_f1a n_f1a g_f1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=2 $ Ron ~80 ohm (6.3 ohm at 100u): Q(on) 48 typ, 35 slow_hot
XRN_f1a bn_f1 n_f1a VSS rppd w=0.5u l=96u b=0 m=2 $ 50k: off-unit Q about 50
XCA_f12a GA n_f1a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f12a n_f1a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f01a GA n_f0a cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f01a n_f0a VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XM_f0a n_f0a g_f0 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 $ Ron ~80 ohm (6.3 ohm at 100u): Q(on) 48 typ, 35 slow_hot
XRN_f0a bn_f0 n_f0a VSS rppd w=0.5u l=96u b=0 m=1 $ 50k: off-unit Q about 50
XCA_f31b GB n_f3b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f31b n_f3b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XM_f3b n_f3b g_f3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=8 $ Ron ~80 ohm (6.3 ohm at 100u): Q(on) 48 typ, 35 slow_hot
XRN_f3b bn_f3 n_f3b VSS rppd w=0.5u l=96u b=0 m=8 $ 50k: off-unit Q about 50
XCA_f32b GB n_f3b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f32b n_f3b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f33b GB n_f3b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f33b n_f3b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f34b GB n_f3b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f34b n_f3b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f35b GB n_f3b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f35b n_f3b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f36b GB n_f3b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f36b n_f3b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f37b GB n_f3b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f37b n_f3b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f38b GB n_f3b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f38b n_f3b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f21b GB n_f2b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f21b n_f2b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XM_f2b n_f2b g_f2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=4 $ Ron ~80 ohm (6.3 ohm at 100u): Q(on) 48 typ, 35 slow_hot
XRN_f2b bn_f2 n_f2b VSS rppd w=0.5u l=96u b=0 m=4 $ 50k: off-unit Q about 50
XCA_f22b GB n_f2b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f22b n_f2b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f23b GB n_f2b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f23b n_f2b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f24b GB n_f2b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f24b n_f2b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f11b GB n_f1b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f11b n_f1b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XM_f1b n_f1b g_f1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=2 $ Ron ~80 ohm (6.3 ohm at 100u): Q(on) 48 typ, 35 slow_hot
XRN_f1b bn_f1 n_f1b VSS rppd w=0.5u l=96u b=0 m=2 $ 50k: off-unit Q about 50
XCA_f12b GB n_f1b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f12b n_f1b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XCA_f01b GB n_f0b cap_cmim w=2.9u l=2.9u $ Ca 12.6 fF: dC about 4 fF a unit at 4 GHz; bottom plate on n
XCB_f01b n_f0b VSS cap_cmim w=3.27u l=3.27u $ Cb 16 fF: with switch and resistor C, n swings a third of the gate (at 6.6 fF, 0.39: the switch junction opened to 0.34 V at slow_cold, 1.26 V, stress bench)
XM_f0b n_f0b g_f0 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 $ Ron ~80 ohm (6.3 ohm at 100u): Q(on) 48 typ, 35 slow_hot
XRN_f0b bn_f0 n_f0b VSS rppd w=0.5u l=96u b=0 m=1 $ 50k: off-unit Q about 50
.ends bank_sec
