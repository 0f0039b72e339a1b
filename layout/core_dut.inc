* core_dut: the core's pins in one place, for the benches on the core alone (layout/core_*.sp).
* dut_ext holds the core that signoff supplies as `core` (under signoff run signoff/core.toml its
* extraction with wire resistance; under signoff sim --schematic its schematic); dut_sch holds the
* schematic built here from the leaf cells under the name core_sch. One run thus holds both, and each
* comparison is made within it. The benches instantiate only dut_ext and dut_sch, with the bench pins
* below; when the core's pins change (cells/core.sp, layout/core.tcl), this file alone follows.
* tests/core_dut.test checks that core_sch's body is cells/core.sp's and that the two wrappers agree.
* Inside each wrapper: IBIAS fed iref from VDD (the bench's reference current), VSS the bench's
* ground, NB left to the core (the buffer's bias, no load here), VSSC (the drains' ground capacitors'
* return, joined to VSS outside the core through the return's L and R) on the bench's ground.
* Bench pins: VDD EN BAND C3 C2 C1 C0 F3 F2 F1 F0 DA DB GA GB T
.include cells/gm_pair.sp
.include cells/tail.sp
.include cells/bank_pri.sp
.include cells/bank_sec.sp

* the schematic: cells/core.sp's body under another name
.subckt core_sch VDD VSS IBIAS EN NB BAND C3 C2 C1 C0 F3 F2 F1 F0 DA DB GA GB T VSSC
XGM DA DB GA GB T VSS gm_pair
XTAIL T NB IBIAS EN VDD VSS tail
XBP DA DB BAND C3 C2 C1 C0 VDD VSS VSSC bank_pri
XBS GA GB F3 F2 F1 F0 VDD VSS bank_sec
.ends core_sch

.subckt dut_ext VDD EN BAND C3 C2 C1 C0 F3 F2 F1 F0 DA DB GA GB T
I1 VDD IBIAS {iref}
X1 VDD 0 IBIAS EN NB BAND C3 C2 C1 C0 F3 F2 F1 F0 DA DB GA GB T 0 core
.ends dut_ext

.subckt dut_sch VDD EN BAND C3 C2 C1 C0 F3 F2 F1 F0 DA DB GA GB T
I1 VDD IBIAS {iref}
X1 VDD 0 IBIAS EN NB BAND C3 C2 C1 C0 F3 F2 F1 F0 DA DB GA GB T 0 core_sch
.ends dut_sch
