// badinput_tb: bad input to the model gets a message and no frequency is computed from it.
// Each case prints "case NAME: ..." and checks the carrier's period against the last valid code's;
// the runner (tests/model/run.tcl) also expects the model's $error lines:
//   1. CODE with an x bit while running       -> "CODE = ... has x or z bits", period unchanged
//   2. CODE with a z bit while running        -> the same
//   3. BAND changed while en = 1              -> "BAND changed", range unchanged
//   4. en raised with CODE x                  -> "at en's rise", no carrier until CODE is valid
// In Verilator, two-state, an x or z bit reads 0, so cases 1, 2 and 4 cannot arise and are
// skipped (printed as such); its run needs +verilator+error+limit+10, since Verilator stops at the
// first $error by default.
// Each period is read after the model's code-change settling (BHC_SETTLE_NS, rtl/bhc_timing.svh) and
// more, so that a model that queued a bad code as a new one would show it (design review RV12).
// Prints "badinput_checks N failed M" at the end.
`timescale 1ns/1fs
`include "bhc_timing.svh"
module badinput_tb;
  localparam real TWAIT = real'(`BHC_SETTLE_NS) + 50.0;  // past the settling, ns
  logic en = 1'b0, band = 1'b1, rst_phase = 1'b0;
  logic [7:0] code = 8'h44;
  logic clk;
  real period_ns;
  int fails = 0, checks = 0;
  int edges = 0;
  bhandclip_dco #(.SEED(3)) dut (.en, .band, .code, .rst_phase, .clk, .period_ns);
  always @(posedge clk) edges++;

  task automatic check(input string what, input bit ok);
    checks++;
    if (!ok) begin fails++; $display("case %s: WRONG", what); end
    else $display("case %s: right", what);
  endtask

  initial begin
    real p0;
    int e0;
    #1.0 en = 1'b1;
    #50.0 p0 = period_ns;
    check("running at 0x44", p0 > 0.1 && p0 < 0.4);
`ifndef VERILATOR
    code = 8'b1x11_0x00;   // x read as 0 or as 1, either code differs from 0x44
    #(TWAIT) check("x on CODE: period kept", period_ns > p0 * 0.999 && period_ns < p0 * 1.001);
    code = 8'b0z00_1z11;   // likewise
    #(TWAIT) check("z on CODE: period kept", period_ns > p0 * 0.999 && period_ns < p0 * 1.001);
`else
    $display("case x and z on CODE: skipped (Verilator is two-state)");
`endif
    code = 8'h44;
    band = 1'b0;
    #(TWAIT) check("BAND change while en = 1: range kept", period_ns > p0 * 0.999 && period_ns < p0 * 1.001);
    en = 1'b0;
    #5.0 check("en = 0: period 0", period_ns == 0.0);
    band = 1'b1;
`ifndef VERILATOR
    code = 8'bxxxx_0000;
    #5.0 en = 1'b1;
    e0 = edges;
    #20.0 check("en with CODE x: no carrier", edges == e0 && period_ns == 0.0);
    code = 8'h44;
    #50.0 check("CODE valid again: carrier runs", edges > e0 + 100);
`else
    #5.0 en = 1'b1;
    e0 = edges;
    #50.0 check("en again: carrier runs", edges > e0 + 100);
`endif
    $display("badinput_checks %0d failed %0d", checks, fails);
    $finish;
  end
endmodule
