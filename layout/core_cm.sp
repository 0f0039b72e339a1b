core_cm: common-mode capacitance of the drawn core, a drain and a gate
* The core alone (cells/core.sp, or its extracted netlist under signoff), biased as in the oscillator
* at its EN operating point: drains at VDD (the primaries' DC), gates at VB = 0.99 VDD (gbias),
* IBIAS = iref, EN high, VSSC (the ground capacitors' return) on ground. Four copies: XD* drive both drains together with 1 V AC and hold the gates at
* AC ground; XG* drive both gates and hold the drains. Im(I)/(2 pi f) of one side's source is that
* side's ground-referred capacitance in common mode, routes and every device's share included (Cgd
* counts whole: the other terminal is held). At all bits 0 (every bank unit on) and all bits 1.
* f = 7.5 GHz: the plan's common-mode root (architecture, "Tank, tuning and modes"). Also printed: the
* gate's AC conductance at 4 GHz with its sign (gate_g_ms).
* Budget (same section): about 0.55 pF a drain, 0.22 pF a gate.
* vdd and iref are the corner's, written by signoff ahead of this deck (not redefined here)
.param fcm=7.5e9
VDD VDD 0 {vdd}
VHI HI 0 {vdd}
* copies: code 0 (ON) and code 1 (OFF) on drains (D) and on gates (G)
I_D0 VDD IB_D0 {iref}
VDA_D0 DA_D0 0 dc {vdd} ac 1
VDB_D0 DB_D0 0 dc {vdd} ac 1
VGA_D0 GA_D0 0 dc {0.99*vdd}
VGB_D0 GB_D0 0 dc {0.99*vdd}
XD0 VDD 0 IB_D0 HI NB_D0 0 0 0 0 0 0 0 0 0 DA_D0 DB_D0 GA_D0 GB_D0 T_D0 0 core
I_D1 VDD IB_D1 {iref}
VDA_D1 DA_D1 0 dc {vdd} ac 1
VDB_D1 DB_D1 0 dc {vdd} ac 1
VGA_D1 GA_D1 0 dc {0.99*vdd}
VGB_D1 GB_D1 0 dc {0.99*vdd}
XD1 VDD 0 IB_D1 HI NB_D1 HI HI HI HI HI HI HI HI HI DA_D1 DB_D1 GA_D1 GB_D1 T_D1 0 core
I_G0 VDD IB_G0 {iref}
VDA_G0 DA_G0 0 dc {vdd}
VDB_G0 DB_G0 0 dc {vdd}
VGA_G0 GA_G0 0 dc {0.99*vdd} ac 1
VGB_G0 GB_G0 0 dc {0.99*vdd} ac 1
XG0 VDD 0 IB_G0 HI NB_G0 0 0 0 0 0 0 0 0 0 DA_G0 DB_G0 GA_G0 GB_G0 T_G0 0 core
I_G1 VDD IB_G1 {iref}
VDA_G1 DA_G1 0 dc {vdd}
VDB_G1 DB_G1 0 dc {vdd}
VGA_G1 GA_G1 0 dc {0.99*vdd} ac 1
VGB_G1 GB_G1 0 dc {0.99*vdd} ac 1
XG1 VDD 0 IB_G1 HI NB_G1 HI HI HI HI HI HI HI HI HI DA_G1 DB_G1 GA_G1 GB_G1 T_G1 0 core
.control
set num_threads=1
* 7.5 GHz as fcm above (a .control line takes no parameter)
ac lin 1 7.5e9 7.5e9
let w = 2*pi*real(frequency)
let cda0 = abs(imag(i(vda_d0)))/w
let cdb0 = abs(imag(i(vdb_d0)))/w
let cda1 = abs(imag(i(vda_d1)))/w
let cdb1 = abs(imag(i(vdb_d1)))/w
let cga0 = abs(imag(i(vga_g0)))/w
let cgb0 = abs(imag(i(vgb_g0)))/w
let cga1 = abs(imag(i(vga_g1)))/w
let cgb1 = abs(imag(i(vgb_g1)))/w
* each side at code 0 (every unit on) and all ones (every unit off); the row takes the largest
let cm_drain_on_pf = cda0*1e12
if cdb0 > cda0
  let cm_drain_on_pf = cdb0*1e12
end
let cm_drain_off_pf = cda1*1e12
if cdb1 > cda1
  let cm_drain_off_pf = cdb1*1e12
end
let cm_gate_on_pf = cga0*1e12
if cgb0 > cga0
  let cm_gate_on_pf = cgb0*1e12
end
let cm_gate_off_pf = cga1*1e12
if cgb1 > cga1
  let cm_gate_off_pf = cgb1*1e12
end
let cm_drain_pf = cm_drain_on_pf
if cm_drain_off_pf > cm_drain_on_pf
  let cm_drain_pf = cm_drain_off_pf
end
let cm_gate_pf = cm_gate_on_pf
if cm_gate_off_pf > cm_gate_on_pf
  let cm_gate_pf = cm_gate_off_pf
end
* the two sides' difference at code 0 (the layout's mismatch of A and B)
let cm_drain_ab_ff = abs(cda0 - cdb0)*1e15
let cm_gate_ab_ff = abs(cga0 - cgb0)*1e15
print cm_drain_pf cm_gate_pf cm_drain_on_pf cm_drain_off_pf cm_gate_on_pf cm_gate_off_pf
print cm_drain_ab_ff cm_gate_ab_ff
* the gate's AC conductance at 4 GHz (code 0, both gates driven, drains held), a side, in mS, with its
* sign: positive absorbs power (loss), negative gives it (the gm pair as a source follower into the
* capacitance at T, at the EN operating point). i(v) is the current into the source's + node, so the
* conductance is -real(i).
ac lin 1 4e9 4e9
let gate_g_ms = -real(i(vga_g0))*1e3
print gate_g_ms
.endc
.end
