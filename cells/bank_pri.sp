* bank_pri: band and coarse capacitor units on the primary (drain) side of the bhandclip tank.
* Each unit is differential: DA - MIM - x - lv NMOS switch - y - MIM - DB. A bit at 1 turns the
* switch off (capacitor out), so frequency rises with code; BAND = 1 is the high range.
* Unit, AC at 4 GHz, per side (unit bench, typ): Con 167 fF, Coff 31.5 fF, dC 135.5 fF,
*   Con/Coff 5.3, Q(on) 38.7 (slow_hot 27.3) with the on nodes at VL (46 and 34 at VGS = VDD), C to
*   ground (CM) 16.7 off, 19.5 on a drain.
* Whole bank (bank AC bench, typ), per side DM with a fixed DA-DB capacitor of 0.8 pF: 5.11 pF at
*   BAND=0 C=0, 2.27 pF at BAND=1 C=15; C to ground a drain 0.41 pF at code 0, 0.35 pF at the top code.
*   The fixed capacitor (XCFIX, the plan's reserve for re-centring) is now left out, which takes 1.6 pF
*   a side off both figures: the drawn core's own capacitance took its place (below).
* Transient, A_d = 1.0 V at 4 GHz: off-switch VDS peak 1.58 V (fast_cold), 1.63 V (slow_hot).
* Weights by unit count: BAND 5 units, C3 8, C2 4, C1 2, C0 1 (20 units). The unit and bank figures
* above are the first cut's (MIM 10.5 um); the drain split's units are 10.1 um, about 8% less C (not re-run
* on the unit bench).
* Each unit is its own instance, as the layout draws it: a unit's inner nodes (x, y) are its own, a few
* um long inside its column (RV2, RV6), so LVS sees one instance a unit (the same circuit as one instance
* of n = the bit's count with shared inner nodes, the units being identical).

* One unit. Off-node bias: x, y at VM = VDD/2 when off (centres the +-0.82 A_d swing between the
* -0.3 V junction limit and the 1.65 V gate-drain limit); at VL = VDD/10 when on (VGS = 0.9 VDD).
* On, x and y reach VSS only through the bias resistors (65k typ), so they follow the drains' common mode
* (the second harmonic, about 2 f0) through the MIMs; held at 0 V they forward-biased the switch
* junctions by 0.348 V (slow_cold, 1.26 V; stress bench). VL lifts them by VDD/10 (0.126 V at 1.26 V):
* 0.226 V at slow_cold and 0.214 V at fast_cold (lo 00, stress bench at 1.26 V).
* VL against Q (AC at 4 GHz, DM, per side; unit at VGS = VDD - VL, and the bank at hi 00 with 0.17 pF fixed,
* slow_hot): VL 0: unit 33.6, bank 38.9; VDD/12: 28.4, 33.1; VDD/10: 27.3, 31.9; VDD/8: 25.6, 30.0;
* VDD/6: 22.8, 26.8. VDD/10 keeps the plan's bank Q >= 30 at the highest-capacitance code of the high
* range (architecture, Tank, tuning and modes) with 1.9 in hand, and 74 mV under the junction limit.
* Cost (tune benches, slow_cold, 1.14 V): DM loop gain at the EN op lo 3.61 to 3.41, hi 4.14 to 3.94;
* range ends within 5 MHz of VL = 0, fine cover lo 1.454 to 1.469, hi 1.476; a 0.5 pF MIM, an 8k rppd.
* Off, x and y swing the DM (VDS up to 1.52 V) plus the CM: from -0.283 to 1.289 V about VM 0.632 V
* at lo FF (slow_cold, 1.26 V), 17 mV inside the junction limit; VL does not move this.
* Switch gate fed through rppd 10k: by symmetry the gate is a DM virtual ground, and in CM it
* follows x, y, so the channel charge adds no capacitance to ground when the unit is on.
.subckt bank_pri_unit DA DB G BX VSS n=1
XCA DA XA cap_cmim w=10.1u l=10.1u m={n} $ 153 fF (10.5 um before the drain split): the high range's span (hi 00 up) against its CM ratio spread at fast_cold, the low range's span against lo FF
XCB DB XB cap_cmim w=10.1u l=10.1u m={n} $ mirror of XCA
XM XA GI XB VSS sg13_lv_nmos w=60u l=0.13u ng=8 m={n} $ Ron ~10.5 ohm at VGS = VDD: Q 46 typ, 34 slow_hot; at VGS = 0.9 VDD Q 38.7 typ, 27.3 slow_hot; wider loses Con/Coff
XRG G GI VSS rppd w=0.5u l=19.2u b=0 m={n} $ 10k >> 1/(w Cgg) 0.5k: gate follows CM
XRA BX XA VSS rhigh w=0.5u l=20u b=0 m={n} $ 65k typ, 43k at fast_hot (rppd's 96 um: 49k, 44k): off-unit Q (56 at 49k) grows with R, 4% less at fast_hot; rhigh: a fifth of rppd's area and C at x, one device
XRB BX XB VSS rhigh w=0.5u l=20u b=0 m={n} $ mirror of XRA
.ends bank_pri_unit

* The drain split (RV7, the specification's technique): ground-referred capacitance at each drain puts the
* tank's CM root near 2 f0. A fixed MIM a drain (XCGA, XCGB) and one BAND-switched ground unit a drain
* (bank_gnd_unit: D - MIM - x - hv NMOS - VSS, on in the low range, so each range has its own root).
* An off ground unit's node x follows most of the drain's swing plus its second harmonic (about 2 V peak
* to peak, design failures 72), beyond the lv window: its switch is an sg13_hv NMOS and its off node sits
* at VDD (bxg = VDD when off, VSS when on). Sizes closed on the cells (schematic AC and short
* transients at the five corners, design failures 92 to 97): two units of 150 fF a drain, hv switch 240 /
* 0.6 um a unit, fixed MIM 0.64 pF a drain.
.subckt bank_gnd_unit D G BX VSS VSSC n=1
XC D X cap_cmim w=10u l=10u m={n} $ 150 fF a unit: with n = 2 it sets the low range's CM root (10.5 um read lo FF 1.5% nearer the window's floor)
XM X GI VSSC VSS sg13_hv_nmos w=240u l=0.6u ng=24 m={n} $ hv, off: x swings about VDD (at most 2.08 V across a terminal pair, stress at slow_cold 1.26 V); L 0.6 um, where process specification 2.4 rates the hv NMOS (VGS 3.3 V); 240 um: lo 00 loop gain at slow_cold (on at VGS = VDD, threshold about 0.7 V)
XRG G GI VSS rppd w=0.5u l=19.2u b=0 m={n} $ 10k
XRX BX X VSS rhigh w=0.5u l=20u b=0 m={n} $ 65k typ, 43k at fast_hot: off-node bias
.ends bank_gnd_unit

.subckt bank_pri DA DB BAND C3 C2 C1 C0 VDD VSS VSSC
* No fixed differential capacitor across DA-DB. It was 0.17 pF (10.6 um square, 0.34 pF a side in DM)
* and set the top of the high range on the schematic; on the drawn core the units' and routes' own
* capacitance sits the tank 0.4 to 4.3% lower, most at the top codes (design failures 75 to 78, 86), and
* without it the extracted tank's AC DM peaks at typ read lo 3.308 / 3.891, hi 3.486 / 4.172 GHz
* (00 / FF), each range about 1% inside its corner-scaled limits.
* mid rail VM = VDD/2 for the off nodes: leakage load only, so high resistance. Phase noise (hi FF, every
* unit off): VM pushes +9.4 MHz/V at typ, +8.8 at slow_hot (DC step in a settled transient); its noise
* at 1 MHz is 12.3 nV/rtHz at typ, 13.4 at slow_hot (the two 40k, .noise at the EN op): -142.5 and
* -142.4 dBc/Hz, under the plan's -132, so the rail stays as it was
* low rail VL = VDD/10 for the on nodes (a third tap on the same divider, same 15 uA): see the unit
XRVM1 VDD VM VSS rppd w=0.5u l=77u b=0 $ 40k: 15 uA divider current with XRVM2 and XRVL
XRVM2 VM VL VSS rppd w=0.5u l=61.6u b=0 $ 32k: VM = VDD/2
XRVL VL VSS VSS rppd w=0.5u l=15.4u b=0 $ 8k: VL = VDD/10, 0.126 V at 1.26 V
XCVM VM VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF holds VM while off nodes recharge at a code change
XCVL VL VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF holds VL while on nodes discharge at a code change
* driver for BAND: g_band = NOT BAND (switch gate), bx_band = VM when BAND = 1 (off), VL when BAND = 0 (on)
XMP1_band g_band BAND VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ static load is rppd gates only; 2:1 for even edges
XMN1_band g_band BAND VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ static load is rppd gates only
XMP2_band bx_band g_band VM VM sg13_lv_pmos w=2u l=0.13u ng=1 $ source at VM, own n-well; supplies junction leakage only
XMN2_band bx_band g_band VL VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds on-unit nodes at VL
* driver for C3: g_c3 = NOT C3 (switch gate), bx_c3 = VM when C3 = 1 (off), VL when C3 = 0 (on)
XMP1_c3 g_c3 C3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN1_c3 g_c3 C3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP2_c3 bx_c3 g_c3 VM VM sg13_lv_pmos w=2u l=0.13u ng=1
XMN2_c3 bx_c3 g_c3 VL VSS sg13_lv_nmos w=1u l=0.13u ng=1
* driver for C2: g_c2 = NOT C2 (switch gate), bx_c2 = VM when C2 = 1 (off), VL when C2 = 0 (on)
XMP1_c2 g_c2 C2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN1_c2 g_c2 C2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP2_c2 bx_c2 g_c2 VM VM sg13_lv_pmos w=2u l=0.13u ng=1
XMN2_c2 bx_c2 g_c2 VL VSS sg13_lv_nmos w=1u l=0.13u ng=1
* driver for C1: g_c1 = NOT C1 (switch gate), bx_c1 = VM when C1 = 1 (off), VL when C1 = 0 (on)
XMP1_c1 g_c1 C1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN1_c1 g_c1 C1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP2_c1 bx_c1 g_c1 VM VM sg13_lv_pmos w=2u l=0.13u ng=1
XMN2_c1 bx_c1 g_c1 VL VSS sg13_lv_nmos w=1u l=0.13u ng=1
* driver for C0: g_c0 = NOT C0 (switch gate), bx_c0 = VM when C0 = 1 (off), VL when C0 = 0 (on)
XMP1_c0 g_c0 C0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN1_c0 g_c0 C0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP2_c0 bx_c0 g_c0 VM VM sg13_lv_pmos w=2u l=0.13u ng=1
XMN2_c0 bx_c0 g_c0 VL VSS sg13_lv_nmos w=1u l=0.13u ng=1
* the drain split's ground driver: bxg_band = VDD when BAND = 1 (ground units off), VSS when BAND = 0
XMP3_band bxg_band g_band VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN3_band bxg_band g_band VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* the drain split: a fixed MIM a drain to VSS, and the BAND-switched ground units. Their return is its
* own pin VSSC (the MIMs' bottom plates, the hv switches' sources; bodies on VSS), joined to VSS outside
* the core through the drawn return's L and R (cells/core_routes.sp), which only common mode sees
XCGA DA VSSC cap_cmim w=14.6u l=14.6u m=2 $ about 0.64 pF a drain: sets the CM root of both ranges (0.74 pF put lo and hi FF under the window at slow_hot)
XCGB DB VSSC cap_cmim w=14.6u l=14.6u m=2 $ mirror of XCGA
XG_bandA_0 DA g_band bxg_band VSS VSSC bank_gnd_unit
XG_bandA_1 DA g_band bxg_band VSS VSSC bank_gnd_unit
XG_bandB_0 DB g_band bxg_band VSS VSSC bank_gnd_unit
XG_bandB_1 DB g_band bxg_band VSS VSSC bank_gnd_unit
* units: one instance a unit (a bit of k units is k lines)
XU_band_0 DA DB g_band bx_band VSS bank_pri_unit $ BAND 5 units: lo 00 under 3.50 GHz at fast_hot with the ground units on
XU_band_1 DA DB g_band bx_band VSS bank_pri_unit
XU_band_2 DA DB g_band bx_band VSS bank_pri_unit
XU_band_3 DA DB g_band bx_band VSS bank_pri_unit
XU_band_4 DA DB g_band bx_band VSS bank_pri_unit
XU_c3_0 DA DB g_c3 bx_c3 VSS bank_pri_unit
XU_c3_1 DA DB g_c3 bx_c3 VSS bank_pri_unit
XU_c3_2 DA DB g_c3 bx_c3 VSS bank_pri_unit
XU_c3_3 DA DB g_c3 bx_c3 VSS bank_pri_unit
XU_c3_4 DA DB g_c3 bx_c3 VSS bank_pri_unit
XU_c3_5 DA DB g_c3 bx_c3 VSS bank_pri_unit
XU_c3_6 DA DB g_c3 bx_c3 VSS bank_pri_unit
XU_c3_7 DA DB g_c3 bx_c3 VSS bank_pri_unit
XU_c2_0 DA DB g_c2 bx_c2 VSS bank_pri_unit
XU_c2_1 DA DB g_c2 bx_c2 VSS bank_pri_unit
XU_c2_2 DA DB g_c2 bx_c2 VSS bank_pri_unit
XU_c2_3 DA DB g_c2 bx_c2 VSS bank_pri_unit
XU_c1_0 DA DB g_c1 bx_c1 VSS bank_pri_unit
XU_c1_1 DA DB g_c1 bx_c1 VSS bank_pri_unit
XU_c0_0 DA DB g_c0 bx_c0 VSS bank_pri_unit
.ends bank_pri
