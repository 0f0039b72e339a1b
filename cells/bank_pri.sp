* bank_pri: band and coarse capacitor units on the primary (drain) side of the bhandclip tank.
* Each unit is differential: DA - MIM - x - lv NMOS switch - y - MIM - DB. A bit at 1 turns the
* switch off (capacitor out), so frequency rises with code; BAND = 1 is the high range.
* Unit, AC at 4 GHz, per side (unit bench, typ): Con 167 fF, Coff 31.5 fF, dC 135.5 fF,
*   Con/Coff 5.3, Q(on) 46 (slow_hot 34), C to ground (CM) 16.7 off, 19.5 on a drain.
* Whole bank (bank AC bench, typ), per side DM with XCFIX at its first 0.8 pF: 5.11 pF at BAND=0 C=0,
*   2.27 pF at BAND=1 C=15; C to ground a drain 0.41 pF at code 0, 0.35 pF at the top code. XCFIX is
*   now 0.17 pF, which takes 1.26 pF a side off both figures (tune benches set it).
* Transient, A_d = 1.0 V at 4 GHz: off-switch VDS peak 1.58 V (fast_cold), 1.63 V (slow_hot).
* Off-node bias: x, y at VM = VDD/2 when off (centres the +-0.82 A_d swing between the -0.3 V
* junction limit and the 1.65 V gate-drain limit); at 0 V when on (full VGS = VDD).
* Switch gate fed through rppd 10k: by symmetry the gate is a DM virtual ground, and in CM it
* follows x, y, so the channel charge adds no capacitance to ground when the unit is on.
.subckt bank_pri DA DB BAND C3 C2 C1 C0 VDD VSS
* fixed differential capacitor across DA-DB (the lead retunes this line; 1.5 fF/um2)
XCFIX DA DB cap_cmim w=10.6u l=10.6u $ 0.17 pF differential, 0.34 pF per side in DM, no C to ground: sets the top of the high range (4.25 GHz at fast_cold with 0.20 pF, tune_hi)
* mid-rail VM = VDD/2 for the off nodes: leakage load only, so high resistance
XRVM1 VDD VM VSS rppd w=0.5u l=77u b=0 $ 40k: 15 uA divider current with XRVM2
XRVM2 VM VSS VSS rppd w=0.5u l=77u b=0 $ 40k: VM = VDD/2
XCVM VM VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF holds VM while off nodes recharge at a code change
* driver for BAND: g_band = NOT BAND (switch gate), bx_band = VM when BAND = 1 (off), 0 when BAND = 0 (on)
XMP1_band g_band BAND VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ static load is rppd gates only; 2:1 for even edges
XMN1_band g_band BAND VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ static load is rppd gates only
XMP2_band bx_band g_band VM VM sg13_lv_pmos w=2u l=0.13u ng=1 $ source at VM, own n-well; supplies junction leakage only
XMN2_band bx_band g_band VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds on-unit nodes at 0 V
* driver for C3: g_c3 = NOT C3 (switch gate), bx_c3 = VM when C3 = 1 (off), 0 when C3 = 0 (on)
XMP1_c3 g_c3 C3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ static load is rppd gates only; 2:1 for even edges
XMN1_c3 g_c3 C3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ static load is rppd gates only
XMP2_c3 bx_c3 g_c3 VM VM sg13_lv_pmos w=2u l=0.13u ng=1 $ source at VM, own n-well; supplies junction leakage only
XMN2_c3 bx_c3 g_c3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds on-unit nodes at 0 V
* driver for C2: g_c2 = NOT C2 (switch gate), bx_c2 = VM when C2 = 1 (off), 0 when C2 = 0 (on)
XMP1_c2 g_c2 C2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ static load is rppd gates only; 2:1 for even edges
XMN1_c2 g_c2 C2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ static load is rppd gates only
XMP2_c2 bx_c2 g_c2 VM VM sg13_lv_pmos w=2u l=0.13u ng=1 $ source at VM, own n-well; supplies junction leakage only
XMN2_c2 bx_c2 g_c2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds on-unit nodes at 0 V
* driver for C1: g_c1 = NOT C1 (switch gate), bx_c1 = VM when C1 = 1 (off), 0 when C1 = 0 (on)
XMP1_c1 g_c1 C1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ static load is rppd gates only; 2:1 for even edges
XMN1_c1 g_c1 C1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ static load is rppd gates only
XMP2_c1 bx_c1 g_c1 VM VM sg13_lv_pmos w=2u l=0.13u ng=1 $ source at VM, own n-well; supplies junction leakage only
XMN2_c1 bx_c1 g_c1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds on-unit nodes at 0 V
* driver for C0: g_c0 = NOT C0 (switch gate), bx_c0 = VM when C0 = 1 (off), 0 when C0 = 0 (on)
XMP1_c0 g_c0 C0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ static load is rppd gates only; 2:1 for even edges
XMN1_c0 g_c0 C0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ static load is rppd gates only
XMP2_c0 bx_c0 g_c0 VM VM sg13_lv_pmos w=2u l=0.13u ng=1 $ source at VM, own n-well; supplies junction leakage only
XMN2_c0 bx_c0 g_c0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds on-unit nodes at 0 V
XCA_band1 DA xa_band cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_band1 DB xb_band cap_cmim w=10.5u l=10.5u $ mirror of XCA_band1
XM_band xa_band gi_band xb_band VSS sg13_lv_nmos w=60u l=0.13u ng=8 m=6 $ Ron ~10.5 ohm (6.3 ohm at 100u): Q 46 typ, 34 slow_hot; wider loses Con/Coff
XRG_band g_band gi_band VSS rppd w=0.5u l=19.2u b=0 m=6 $ 10k >> 1/(w Cgg) 0.5k: gate follows CM
XRA_band bx_band xa_band VSS rppd w=0.5u l=96u b=0 m=6 $ 50k: off-unit Q 56; longer adds C at x
XRB_band bx_band xb_band VSS rppd w=0.5u l=96u b=0 m=6 $ mirror of XRA_band
XCA_band2 DA xa_band cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_band2 DB xb_band cap_cmim w=10.5u l=10.5u $ mirror of XCA_band2
XCA_band3 DA xa_band cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_band3 DB xb_band cap_cmim w=10.5u l=10.5u $ mirror of XCA_band3
XCA_band4 DA xa_band cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_band4 DB xb_band cap_cmim w=10.5u l=10.5u $ mirror of XCA_band4
XCA_band5 DA xa_band cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_band5 DB xb_band cap_cmim w=10.5u l=10.5u $ mirror of XCA_band5
XCA_band6 DA xa_band cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_band6 DB xb_band cap_cmim w=10.5u l=10.5u $ mirror of XCA_band6
XCA_c31 DA xa_c3 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c31 DB xb_c3 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c31
XM_c3 xa_c3 gi_c3 xb_c3 VSS sg13_lv_nmos w=60u l=0.13u ng=8 m=8 $ Ron ~10.5 ohm (6.3 ohm at 100u): Q 46 typ, 34 slow_hot; wider loses Con/Coff
XRG_c3 g_c3 gi_c3 VSS rppd w=0.5u l=19.2u b=0 m=8 $ 10k >> 1/(w Cgg) 0.5k: gate follows CM
XRA_c3 bx_c3 xa_c3 VSS rppd w=0.5u l=96u b=0 m=8 $ 50k: off-unit Q 56; longer adds C at x
XRB_c3 bx_c3 xb_c3 VSS rppd w=0.5u l=96u b=0 m=8 $ mirror of XRA_c3
XCA_c32 DA xa_c3 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c32 DB xb_c3 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c32
XCA_c33 DA xa_c3 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c33 DB xb_c3 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c33
XCA_c34 DA xa_c3 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c34 DB xb_c3 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c34
XCA_c35 DA xa_c3 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c35 DB xb_c3 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c35
XCA_c36 DA xa_c3 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c36 DB xb_c3 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c36
XCA_c37 DA xa_c3 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c37 DB xb_c3 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c37
XCA_c38 DA xa_c3 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c38 DB xb_c3 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c38
XCA_c21 DA xa_c2 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c21 DB xb_c2 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c21
XM_c2 xa_c2 gi_c2 xb_c2 VSS sg13_lv_nmos w=60u l=0.13u ng=8 m=4 $ Ron ~10.5 ohm (6.3 ohm at 100u): Q 46 typ, 34 slow_hot; wider loses Con/Coff
XRG_c2 g_c2 gi_c2 VSS rppd w=0.5u l=19.2u b=0 m=4 $ 10k >> 1/(w Cgg) 0.5k: gate follows CM
XRA_c2 bx_c2 xa_c2 VSS rppd w=0.5u l=96u b=0 m=4 $ 50k: off-unit Q 56; longer adds C at x
XRB_c2 bx_c2 xb_c2 VSS rppd w=0.5u l=96u b=0 m=4 $ mirror of XRA_c2
XCA_c22 DA xa_c2 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c22 DB xb_c2 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c22
XCA_c23 DA xa_c2 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c23 DB xb_c2 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c23
XCA_c24 DA xa_c2 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c24 DB xb_c2 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c24
XCA_c11 DA xa_c1 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c11 DB xb_c1 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c11
XM_c1 xa_c1 gi_c1 xb_c1 VSS sg13_lv_nmos w=60u l=0.13u ng=8 m=2 $ Ron ~10.5 ohm (6.3 ohm at 100u): Q 46 typ, 34 slow_hot; wider loses Con/Coff
XRG_c1 g_c1 gi_c1 VSS rppd w=0.5u l=19.2u b=0 m=2 $ 10k >> 1/(w Cgg) 0.5k: gate follows CM
XRA_c1 bx_c1 xa_c1 VSS rppd w=0.5u l=96u b=0 m=2 $ 50k: off-unit Q 56; longer adds C at x
XRB_c1 bx_c1 xb_c1 VSS rppd w=0.5u l=96u b=0 m=2 $ mirror of XRA_c1
XCA_c12 DA xa_c1 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c12 DB xb_c1 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c12
XCA_c01 DA xa_c0 cap_cmim w=10.5u l=10.5u $ 165 fF: dC 0.135 pF/side (2.85 pF over 21 units); bottom plate on x
XCB_c01 DB xb_c0 cap_cmim w=10.5u l=10.5u $ mirror of XCA_c01
XM_c0 xa_c0 gi_c0 xb_c0 VSS sg13_lv_nmos w=60u l=0.13u ng=8 m=1 $ Ron ~10.5 ohm (6.3 ohm at 100u): Q 46 typ, 34 slow_hot; wider loses Con/Coff
XRG_c0 g_c0 gi_c0 VSS rppd w=0.5u l=19.2u b=0 m=1 $ 10k >> 1/(w Cgg) 0.5k: gate follows CM
XRA_c0 bx_c0 xa_c0 VSS rppd w=0.5u l=96u b=0 m=1 $ 50k: off-unit Q 56; longer adds C at x
XRB_c0 bx_c0 xb_c0 VSS rppd w=0.5u l=96u b=0 m=1 $ mirror of XRA_c0
.ends bank_pri
