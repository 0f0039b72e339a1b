core_cm: the layout's addition to the core's common-mode capacitance, a drain and a gate (RV7)
* The core alone, biased as in the oscillator at its EN operating point: drains at VDD (the
* primaries' DC), gates at VB = 0.99 VDD (gbias), IBIAS = iref, EN high, T free. Four copies of each
* netlist: D* drive both drains together with 1 V AC and hold the gates at AC ground; G* drive both
* gates and hold the drains. Im(I)/(2 pi f) of one side's source is that side's ground-referred
* capacitance in common mode, every device's share included (Cgd counts whole: the other terminal is
* held). At all bits 0 (every bank unit on) and all bits 1. Two sets in one run (layout/core_dut.inc):
* *_E the core that signoff supplies (its extraction with wire resistance under signoff/core.toml),
* *_S the schematic.
* f = 7.5 GHz: near the plan's common-mode root at 2 f0 (architecture, "Tank, tuning and modes").
* Figures (rows cm_drain and cm_gate, <= 5%): cm_drain_add_pct and cm_gate_add_pct, the layout's
* addition to the schematic's CM capacitance, 100 (C_ext / C_sch - 1), the largest over the two sides
* and the two codes. Also printed: the extracted capacitances (cm_drain_pf, cm_gate_pf, the largest
* over sides and codes, and each code's), the schematic's (cm_drain_sch_pf, cm_gate_sch_pf), the two
* sides' difference at code 0 (the layout's mismatch of A and B), and the gate's AC conductance at
* 4 GHz with its sign (gate_g_ms, extracted; gate_g_sch_ms).
* vdd and iref are the corner's, written by signoff ahead of this deck (not redefined here)
* noopiter: the operating point goes straight to gmin stepping, which the extraction with wire
* resistance needs anyway (the direct attempt fails after its iterations): 9.6 s against 25.6 s for
* layout/core_tail.sp and 110 s against 360 s for layout/core_cm.sp at typ, with the same figures.
.options noopiter
.param fcm=7.5e9
.include layout/core_dut.inc
VDD VDD 0 {vdd}
VHI HI 0 {vdd}
VDH DH 0 {vdd}
VGH GH 0 {0.99*vdd}
* pins: VDD EN BAND C3 C2 C1 C0 F3 F2 F1 F0 DA DB GA GB T
* extracted: code 0 (ON) and code 1 (OFF) on drains (D) and on gates (G)
VDA_D0_E DA_D0_E 0 dc {vdd} ac 1
VDB_D0_E DB_D0_E 0 dc {vdd} ac 1
XD0_E VDD HI 0 0 0 0 0 0 0 0 0 DA_D0_E DB_D0_E GH GH T_D0_E dut_ext
VDA_D1_E DA_D1_E 0 dc {vdd} ac 1
VDB_D1_E DB_D1_E 0 dc {vdd} ac 1
XD1_E VDD HI HI HI HI HI HI HI HI HI HI DA_D1_E DB_D1_E GH GH T_D1_E dut_ext
VGA_G0_E GA_G0_E 0 dc {0.99*vdd} ac 1
VGB_G0_E GB_G0_E 0 dc {0.99*vdd} ac 1
XG0_E VDD HI 0 0 0 0 0 0 0 0 0 DH DH GA_G0_E GB_G0_E T_G0_E dut_ext
VGA_G1_E GA_G1_E 0 dc {0.99*vdd} ac 1
VGB_G1_E GB_G1_E 0 dc {0.99*vdd} ac 1
XG1_E VDD HI HI HI HI HI HI HI HI HI HI DH DH GA_G1_E GB_G1_E T_G1_E dut_ext
* schematic: the same four
VDA_D0_S DA_D0_S 0 dc {vdd} ac 1
VDB_D0_S DB_D0_S 0 dc {vdd} ac 1
XD0_S VDD HI 0 0 0 0 0 0 0 0 0 DA_D0_S DB_D0_S GH GH T_D0_S dut_sch
VDA_D1_S DA_D1_S 0 dc {vdd} ac 1
VDB_D1_S DB_D1_S 0 dc {vdd} ac 1
XD1_S VDD HI HI HI HI HI HI HI HI HI HI DA_D1_S DB_D1_S GH GH T_D1_S dut_sch
VGA_G0_S GA_G0_S 0 dc {0.99*vdd} ac 1
VGB_G0_S GB_G0_S 0 dc {0.99*vdd} ac 1
XG0_S VDD HI 0 0 0 0 0 0 0 0 0 DH DH GA_G0_S GB_G0_S T_G0_S dut_sch
VGA_G1_S GA_G1_S 0 dc {0.99*vdd} ac 1
VGB_G1_S GB_G1_S 0 dc {0.99*vdd} ac 1
XG1_S VDD HI HI HI HI HI HI HI HI HI HI DH DH GA_G1_S GB_G1_S T_G1_S dut_sch
.control
set num_threads=1
* 7.5 GHz as fcm above (a .control line takes no parameter)
ac lin 1 7.5e9 7.5e9
let w = 2*pi*real(frequency)
* each side's capacitance, extracted (e) and schematic (s), at code 0 and all ones
let cda0e = abs(imag(i(vda_d0_e)))/w
let cdb0e = abs(imag(i(vdb_d0_e)))/w
let cda1e = abs(imag(i(vda_d1_e)))/w
let cdb1e = abs(imag(i(vdb_d1_e)))/w
let cga0e = abs(imag(i(vga_g0_e)))/w
let cgb0e = abs(imag(i(vgb_g0_e)))/w
let cga1e = abs(imag(i(vga_g1_e)))/w
let cgb1e = abs(imag(i(vgb_g1_e)))/w
let cda0s = abs(imag(i(vda_d0_s)))/w
let cdb0s = abs(imag(i(vdb_d0_s)))/w
let cda1s = abs(imag(i(vda_d1_s)))/w
let cdb1s = abs(imag(i(vdb_d1_s)))/w
let cga0s = abs(imag(i(vga_g0_s)))/w
let cgb0s = abs(imag(i(vgb_g0_s)))/w
let cga1s = abs(imag(i(vga_g1_s)))/w
let cgb1s = abs(imag(i(vgb_g1_s)))/w
* the layout's addition, each side and code against the schematic's same side and code; the largest
let cm_drain_add_pct = (cda0e/cda0s - 1)*100
if (cdb0e/cdb0s - 1)*100 > cm_drain_add_pct
  let cm_drain_add_pct = (cdb0e/cdb0s - 1)*100
end
if (cda1e/cda1s - 1)*100 > cm_drain_add_pct
  let cm_drain_add_pct = (cda1e/cda1s - 1)*100
end
if (cdb1e/cdb1s - 1)*100 > cm_drain_add_pct
  let cm_drain_add_pct = (cdb1e/cdb1s - 1)*100
end
let cm_gate_add_pct = (cga0e/cga0s - 1)*100
if (cgb0e/cgb0s - 1)*100 > cm_gate_add_pct
  let cm_gate_add_pct = (cgb0e/cgb0s - 1)*100
end
if (cga1e/cga1s - 1)*100 > cm_gate_add_pct
  let cm_gate_add_pct = (cga1e/cga1s - 1)*100
end
if (cgb1e/cgb1s - 1)*100 > cm_gate_add_pct
  let cm_gate_add_pct = (cgb1e/cgb1s - 1)*100
end
* the extracted capacitances: each code's larger side, and the largest
let cm_drain_on_pf = cda0e*1e12
if cdb0e > cda0e
  let cm_drain_on_pf = cdb0e*1e12
end
let cm_drain_off_pf = cda1e*1e12
if cdb1e > cda1e
  let cm_drain_off_pf = cdb1e*1e12
end
let cm_gate_on_pf = cga0e*1e12
if cgb0e > cga0e
  let cm_gate_on_pf = cgb0e*1e12
end
let cm_gate_off_pf = cga1e*1e12
if cgb1e > cga1e
  let cm_gate_off_pf = cgb1e*1e12
end
let cm_drain_pf = cm_drain_on_pf
if cm_drain_off_pf > cm_drain_on_pf
  let cm_drain_pf = cm_drain_off_pf
end
let cm_gate_pf = cm_gate_on_pf
if cm_gate_off_pf > cm_gate_on_pf
  let cm_gate_pf = cm_gate_off_pf
end
* the schematic's, the same way
let cm_drain_sch_pf = cda0s*1e12
if cdb0s*1e12 > cm_drain_sch_pf
  let cm_drain_sch_pf = cdb0s*1e12
end
if cda1s*1e12 > cm_drain_sch_pf
  let cm_drain_sch_pf = cda1s*1e12
end
if cdb1s*1e12 > cm_drain_sch_pf
  let cm_drain_sch_pf = cdb1s*1e12
end
let cm_gate_sch_pf = cga0s*1e12
if cgb0s*1e12 > cm_gate_sch_pf
  let cm_gate_sch_pf = cgb0s*1e12
end
if cga1s*1e12 > cm_gate_sch_pf
  let cm_gate_sch_pf = cga1s*1e12
end
if cgb1s*1e12 > cm_gate_sch_pf
  let cm_gate_sch_pf = cgb1s*1e12
end
* the two sides' difference at code 0 (the layout's mismatch of A and B)
let cm_drain_ab_ff = abs(cda0e - cdb0e)*1e15
let cm_gate_ab_ff = abs(cga0e - cgb0e)*1e15
print cm_drain_add_pct cm_gate_add_pct
print cm_drain_pf cm_gate_pf cm_drain_on_pf cm_drain_off_pf cm_gate_on_pf cm_gate_off_pf
print cm_drain_sch_pf cm_gate_sch_pf cm_drain_ab_ff cm_gate_ab_ff
* the gate's AC conductance at 4 GHz (code 0, both gates driven, drains held), a side, in mS, with its
* sign: positive absorbs power (loss), negative gives it (the gm pair as a source follower into the
* capacitance at T, at the EN operating point). i(v) is the current into the source's + node, so the
* conductance is -real(i).
ac lin 1 4e9 4e9
let gate_g_ms = -real(i(vga_g0_e))*1e3
let gate_g_sch_ms = -real(i(vga_g0_s))*1e3
print gate_g_ms gate_g_sch_ms
.endc
.end
