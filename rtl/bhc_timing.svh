// bhc_timing: the DCO's code-change settling, the one figure that the control logic (rtl/dco_ctrl.sv:
// when `ready` rises after a code reaches the pins) and the real-number model (model/bhandclip_dco.sv:
// when a written code takes effect) share (design review RV9).
// The transistors: one transient at typ, hi 0x00 to 0xFF written while running, frequency over 20-cycle
// windows against a fresh start at 0xFF, within 0.5% (the model's own accuracy, row model_freq) from
// 161 ns after the write, the slower of the two directions (scripts/model_settle.tcl, 2026-12-21,
// design failures 84, cells of that date). The figure is that, rounded up to 10 ns.
`ifndef BHC_TIMING_SVH
`define BHC_TIMING_SVH
`define BHC_SETTLE_NS 170
`endif
