core_tail: the tail path's current, the extracted core against its schematic (RV1)
* The core alone with EN high, T held at its oscillation mean vt_mean, the gm pair off (gates at 0 V,
* so that T's source carries the tail's current alone), drains at VDD, every bank bit off. Two copies
* in one run (layout/core_dut.inc): XE the core that signoff supplies (its extraction with wire
* resistance under signoff/core.toml), XS the schematic. The tail's current flows from T through the
* EN switch ME and MT to VSS, so the wiring of T, ND and VSS (architecture, "Layout": <= 1 ohm) lowers
* the extracted current against the schematic's; MD's VSS against MT's counts too.
* vt_mean: T's mean in oscillation, 0.207 V: make tune RANGE=hi CODE=0xFF CORNER=typ (scripts/tune.tcl,
* 60 ns at 2 ps, the merged C-only extraction of the drawing of 290f8a3) printed t_mean_v = 0.207162;
* the tail's own notes (cells/tail.sp) give about 0.2 V at typ. One value at every corner: the row
* compares the two netlists at the same T.
* Figures: tail_ext_ma, tail_sch_ma, tail_err_pct = 100 |I_ext / I_sch - 1| (row tail_path, <= 1%).
* vdd and iref are the corner's, written by signoff ahead of this deck.
* noopiter: the operating point goes straight to gmin stepping, which the extraction with wire
* resistance needs anyway (the direct attempt fails after its iterations): 9.6 s against 25.6 s for
* layout/core_tail.sp and 110 s against 360 s for layout/core_cm.sp at typ, with the same figures.
.options noopiter
.param vt_mean=0.207
.include layout/core_dut.inc
VDD VDD 0 {vdd}
VHI HI 0 {vdd}
VDA DA 0 {vdd}
VDB DB 0 {vdd}
VT_E T_E 0 {vt_mean}
VT_S T_S 0 {vt_mean}
* pins: VDD EN BAND C3 C2 C1 C0 F3 F2 F1 F0 DA DB GA GB T
XE VDD HI HI HI HI HI HI HI HI HI HI DA DB 0 0 T_E dut_ext
XS VDD HI HI HI HI HI HI HI HI HI HI DA DB 0 0 T_S dut_sch
.control
set num_threads=1
op
* i(v) is the current into the source's + node: the tail's current out of T is -i
let tail_ext_ma = -i(vt_e)*1e3
let tail_sch_ma = -i(vt_s)*1e3
let tail_err_pct = abs(tail_ext_ma/tail_sch_ma - 1)*100
print tail_ext_ma tail_sch_ma tail_err_pct
.endc
.end
