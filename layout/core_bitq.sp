core_bitq: each bank bit's on-state Q at 4 GHz, the extracted core against its schematic (RV2, TR4)
* The core alone: drains at VDD, every bit off (1) but the one judged, EN high, T held at vt_mean
* (layout/core_tail.sp), the gm pair off (gates at 0 V DC; the bits' switch gates and inner nodes are
* biased by the core's own rails and drivers, behind the MIMs).
* A bit's admittance is the change it makes to its side's differential-mode admittance at 4 GHz when
* it turns on: dY = Y(bit on, the rest off) - Y(all off), Y = I/V a side, the two sides driven in
* antiphase (+1 and -1 V AC) and the other side's pins held at AC ground. The bit's capacitors and
* switch path are then all that differs, so Q = Im(dY)/Re(dY) is the on-state Q of the bit's
* capacitors, switch and the wiring between them (the off state's small loss taken off). BAND C3 C2
* C1 C0 on the drains (DA, DB), F3 F2 F1 F0 on the gates (GA, GB).
* Four copies (layout/core_dut.inc): D_E and G_E the core that signoff supplies (its extraction with
* wire resistance under signoff/core.toml), D_S and G_S the schematic, driven on the drains (D) and on
* the gates (G); the code (b_BIT: 1 off, 0 on) is common to the four, and the run steps it: all off,
* then each bit on alone (alterparam, reset, one AC point each: ten operating points of four cores
* rather than one of twenty-two, whose operating point had not converged after ten minutes on the
* extraction). noopiter: the operating point goes straight to gmin stepping, which it needs on the
* extraction anyway (the direct attempt fails): 9.6 s against 25.6 s for layout/core_tail.sp, the
* same figures.
* Figures: q_BIT_ext, q_BIT_sch, q_ratio_BIT = q_BIT_ext / q_BIT_sch for each bit, and q_ratio_min,
* the least ratio (the row bit_q, >= 0.85, open in signoff/pending: not run in CI for its cost).
* vdd and iref are the corner's, written by signoff ahead of this deck.
.options noopiter
.param vt_mean=0.207
.param b_band=1 b_c3=1 b_c2=1 b_c1=1 b_c0=1 b_f3=1 b_f2=1 b_f1=1 b_f0=1
.include layout/core_dut.inc
VDD VDD 0 {vdd}
VHI HI 0 {vdd}
VTM TM 0 {vt_mean}
VDH DH 0 {vdd}
VBAND BAND 0 {vdd*b_band}
VC3 C3 0 {vdd*b_c3}
VC2 C2 0 {vdd*b_c2}
VC1 C1 0 {vdd*b_c1}
VC0 C0 0 {vdd*b_c0}
VF3 F3 0 {vdd*b_f3}
VF2 F2 0 {vdd*b_f2}
VF1 F1 0 {vdd*b_f1}
VF0 F0 0 {vdd*b_f0}
* pins: VDD EN BAND C3 C2 C1 C0 F3 F2 F1 F0 DA DB GA GB T
VDA_E DA_E 0 dc {vdd} ac 1
VDB_E DB_E 0 dc {vdd} ac 1 180
XD_E VDD HI BAND C3 C2 C1 C0 F3 F2 F1 F0 DA_E DB_E 0 0 TM dut_ext
VDA_S DA_S 0 dc {vdd} ac 1
VDB_S DB_S 0 dc {vdd} ac 1 180
XD_S VDD HI BAND C3 C2 C1 C0 F3 F2 F1 F0 DA_S DB_S 0 0 TM dut_sch
VGA_E GA_E 0 dc 0 ac 1
VGB_E GB_E 0 dc 0 ac 1 180
XG_E VDD HI BAND C3 C2 C1 C0 F3 F2 F1 F0 DH DH GA_E GB_E TM dut_ext
VGA_S GA_S 0 dc 0 ac 1
VGB_S GB_S 0 dc 0 ac 1 180
XG_S VDD HI BAND C3 C2 C1 C0 F3 F2 F1 F0 DH DH GA_S GB_S TM dut_sch
.control
set num_threads=1
* a side's DM admittance: i(v) is the current into the source's + node, so a side takes -i(v) at +1 V
* and i(v) at -1 V; the two sides averaged
ac lin 1 4e9 4e9
let yd_e = (-i(vda_e) + i(vdb_e))/2
let yd_s = (-i(vda_s) + i(vdb_s))/2
let yg_e = (-i(vga_e) + i(vgb_e))/2
let yg_s = (-i(vga_s) + i(vgb_s))/2
let q_ratio_min = 1e9
* BAND on alone: plot ac2
alterparam b_band=0
reset
ac lin 1 4e9 4e9
let dy = (-i(vda_e) + i(vdb_e))/2 - ac1.yd_e
let q_band_ext = imag(dy)/real(dy)
let dy = (-i(vda_s) + i(vdb_s))/2 - ac1.yd_s
let q_band_sch = imag(dy)/real(dy)
alterparam b_band=1
* C3 on alone: plot ac3
alterparam b_c3=0
reset
ac lin 1 4e9 4e9
let dy = (-i(vda_e) + i(vdb_e))/2 - ac1.yd_e
let q_c3_ext = imag(dy)/real(dy)
let dy = (-i(vda_s) + i(vdb_s))/2 - ac1.yd_s
let q_c3_sch = imag(dy)/real(dy)
alterparam b_c3=1
* C2 on alone: plot ac4
alterparam b_c2=0
reset
ac lin 1 4e9 4e9
let dy = (-i(vda_e) + i(vdb_e))/2 - ac1.yd_e
let q_c2_ext = imag(dy)/real(dy)
let dy = (-i(vda_s) + i(vdb_s))/2 - ac1.yd_s
let q_c2_sch = imag(dy)/real(dy)
alterparam b_c2=1
* C1 on alone: plot ac5
alterparam b_c1=0
reset
ac lin 1 4e9 4e9
let dy = (-i(vda_e) + i(vdb_e))/2 - ac1.yd_e
let q_c1_ext = imag(dy)/real(dy)
let dy = (-i(vda_s) + i(vdb_s))/2 - ac1.yd_s
let q_c1_sch = imag(dy)/real(dy)
alterparam b_c1=1
* C0 on alone: plot ac6
alterparam b_c0=0
reset
ac lin 1 4e9 4e9
let dy = (-i(vda_e) + i(vdb_e))/2 - ac1.yd_e
let q_c0_ext = imag(dy)/real(dy)
let dy = (-i(vda_s) + i(vdb_s))/2 - ac1.yd_s
let q_c0_sch = imag(dy)/real(dy)
alterparam b_c0=1
* F3 on alone: plot ac7
alterparam b_f3=0
reset
ac lin 1 4e9 4e9
let dy = (-i(vga_e) + i(vgb_e))/2 - ac1.yg_e
let q_f3_ext = imag(dy)/real(dy)
let dy = (-i(vga_s) + i(vgb_s))/2 - ac1.yg_s
let q_f3_sch = imag(dy)/real(dy)
alterparam b_f3=1
* F2 on alone: plot ac8
alterparam b_f2=0
reset
ac lin 1 4e9 4e9
let dy = (-i(vga_e) + i(vgb_e))/2 - ac1.yg_e
let q_f2_ext = imag(dy)/real(dy)
let dy = (-i(vga_s) + i(vgb_s))/2 - ac1.yg_s
let q_f2_sch = imag(dy)/real(dy)
alterparam b_f2=1
* F1 on alone: plot ac9
alterparam b_f1=0
reset
ac lin 1 4e9 4e9
let dy = (-i(vga_e) + i(vgb_e))/2 - ac1.yg_e
let q_f1_ext = imag(dy)/real(dy)
let dy = (-i(vga_s) + i(vgb_s))/2 - ac1.yg_s
let q_f1_sch = imag(dy)/real(dy)
alterparam b_f1=1
* F0 on alone: plot ac10
alterparam b_f0=0
reset
ac lin 1 4e9 4e9
let dy = (-i(vga_e) + i(vgb_e))/2 - ac1.yg_e
let q_f0_ext = imag(dy)/real(dy)
let dy = (-i(vga_s) + i(vgb_s))/2 - ac1.yg_s
let q_f0_sch = imag(dy)/real(dy)
alterparam b_f0=1
* the figures, gathered in the first plot
setplot ac1
let q_band_ext = ac2.q_band_ext
let q_band_sch = ac2.q_band_sch
let q_ratio_band = q_band_ext/q_band_sch
if q_ratio_band < q_ratio_min
  let q_ratio_min = q_ratio_band
end
print q_band_ext q_band_sch q_ratio_band
let q_c3_ext = ac3.q_c3_ext
let q_c3_sch = ac3.q_c3_sch
let q_ratio_c3 = q_c3_ext/q_c3_sch
if q_ratio_c3 < q_ratio_min
  let q_ratio_min = q_ratio_c3
end
print q_c3_ext q_c3_sch q_ratio_c3
let q_c2_ext = ac4.q_c2_ext
let q_c2_sch = ac4.q_c2_sch
let q_ratio_c2 = q_c2_ext/q_c2_sch
if q_ratio_c2 < q_ratio_min
  let q_ratio_min = q_ratio_c2
end
print q_c2_ext q_c2_sch q_ratio_c2
let q_c1_ext = ac5.q_c1_ext
let q_c1_sch = ac5.q_c1_sch
let q_ratio_c1 = q_c1_ext/q_c1_sch
if q_ratio_c1 < q_ratio_min
  let q_ratio_min = q_ratio_c1
end
print q_c1_ext q_c1_sch q_ratio_c1
let q_c0_ext = ac6.q_c0_ext
let q_c0_sch = ac6.q_c0_sch
let q_ratio_c0 = q_c0_ext/q_c0_sch
if q_ratio_c0 < q_ratio_min
  let q_ratio_min = q_ratio_c0
end
print q_c0_ext q_c0_sch q_ratio_c0
let q_f3_ext = ac7.q_f3_ext
let q_f3_sch = ac7.q_f3_sch
let q_ratio_f3 = q_f3_ext/q_f3_sch
if q_ratio_f3 < q_ratio_min
  let q_ratio_min = q_ratio_f3
end
print q_f3_ext q_f3_sch q_ratio_f3
let q_f2_ext = ac8.q_f2_ext
let q_f2_sch = ac8.q_f2_sch
let q_ratio_f2 = q_f2_ext/q_f2_sch
if q_ratio_f2 < q_ratio_min
  let q_ratio_min = q_ratio_f2
end
print q_f2_ext q_f2_sch q_ratio_f2
let q_f1_ext = ac9.q_f1_ext
let q_f1_sch = ac9.q_f1_sch
let q_ratio_f1 = q_f1_ext/q_f1_sch
if q_ratio_f1 < q_ratio_min
  let q_ratio_min = q_ratio_f1
end
print q_f1_ext q_f1_sch q_ratio_f1
let q_f0_ext = ac10.q_f0_ext
let q_f0_sch = ac10.q_f0_sch
let q_ratio_f0 = q_f0_ext/q_f0_sch
if q_ratio_f0 < q_ratio_min
  let q_ratio_min = q_ratio_f0
end
print q_f0_ext q_f0_sch q_ratio_f0
print q_ratio_min
.endc
.end
