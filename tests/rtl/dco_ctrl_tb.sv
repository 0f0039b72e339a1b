// dco_ctrl_tb: self-checking bench of the control logic (rtl/dco_ctrl.sv), for Verilator
// (--binary --timing) and Icarus (-g2012). Every failed check prints one line starting "# FAIL";
// the last line is "failures = N", the count of failed checks.
// Checks: reset to the mid code; every change of the code pins is one step from the old word to
// the word written, on a clock edge, with all eight bits together; enable order and delays in
// reference cycles, both ways, and an enable dropped during start-up; BAND taken while off and
// refused (held, flagged, an error message) while on; reset in the middle of a run; a code's
// latency, two edges from the write to the pins and not one.
// The logic runs at its default parameters (design review RV12: a bench that passes its own
// parameters cannot see a wrong default). The delays checked are the documented ones: ON_CYC 8,
// OFF_CYC 2, and `ready` at the first reference edge later than the DCO's code-change settling,
// BHC_SETTLE_NS (rtl/bhc_timing.svh), after the code reached the pins.
// With +define+GATE it runs on the routed netlist (6_final.v) with the kit's cell models.
`timescale 1ns/1ps
`include "bhc_timing.svh"
module dco_ctrl_tb;
  localparam real TCLK = 20.0;       // the 50 MHz reference
  localparam int  ON_CYC = 8, OFF_CYC = 2;
  // the first edge strictly later than the settling: 9 cycles (180 ns) for 170 ns at 20 ns
  localparam int  SETTLE_CYC = int'($floor(real'(`BHC_SETTLE_NS) / TCLK)) + 1;

  logic       clk = 1'b0, rst_n = 1'b0, enable = 1'b0, wr = 1'b0;
  logic [8:0] wdata = '0;
  logic       en_core, en_lo, band, ready, band_refused;
  logic [7:0] code;

  // the RTL at its defaults, or the routed netlist (whose delays are the RTL's defaults)
  dco_ctrl dut (
    .clk, .rst_n, .enable, .wr, .wdata, .en_core, .en_lo, .band, .code, .ready, .band_refused);

  always #(TCLK / 2) clk = ~clk;

  int  failures = 0;
  int  checks = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("# FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // ---- monitors on the DCO's pins ----
  // Edge count and the time of the last rising edge, to place every pin change on an edge.
  int  ncyc = 0;
  realtime t_edge = -1.0;
  always @(posedge clk) begin ncyc++; t_edge = $realtime; end

  // Code pins: the words written that differ from the one before them, in order (a ring of 16),
  // and each change of the bus. All eight bits change in one step: a change to any value other
  // than the oldest word not yet seen, a second change at one instant, or a change away from a
  // clock edge is a failure.
  logic [7:0] pipe [16];
  int         pipe_head = 0, pipe_tail = 0;
  logic [7:0] last_written = 8'h88;
  logic [7:0] code_prev = 8'h88;
  logic [7:0] code_expect;
  realtime    t_code = -1.0;
  int         code_changes = 0;
  task automatic code_changed(input realtime t);
    if (rst_n) begin
      code_changes++;
      code_expect = (pipe_head != pipe_tail) ? pipe[pipe_head % 16] : code_prev;
      if (pipe_head != pipe_tail) pipe_head++;
      check(code === code_expect, $sformatf("code pins moved from 0x%02h to 0x%02h, not to the word written, 0x%02h",
                                             code_prev, code, code_expect));
      check(t == t_edge, $sformatf("code pins moved to 0x%02h away from a clock edge (%0.3f ns, edge at %0.3f ns)",
                                    code, t, t_edge));
      check(t != t_code, $sformatf("code pins moved twice at %0.3f ns (0x%02h then 0x%02h)", t, code_prev, code));
      t_code = t;
    end
    code_prev = code;
  endtask
`ifdef GATE
  // The routed netlist (scripts/ctrl_flow.tcl), its cells without delays: a change of the bus
  // settles over several delta cycles at one instant, so the bus is read once, 1 ps after its first
  // change. That the pins have no gate of two inputs after their registers is the flow's check.
  bit code_settling = 1'b0;
  always @(code) begin
    if (!code_settling) begin
      realtime t;
      t = $realtime;
      code_settling = 1'b1;
      #0.001;
      code_settling = 1'b0;
      if (code !== code_prev) code_changed(t);
    end
  end
`else
  always @(code) code_changed($realtime);
`endif

  // Enables: en_lo only with en_core; the cycle of each change, for the delay checks.
  int cyc_core_on = -1, cyc_core_off = -1, cyc_lo_on = -1, cyc_lo_off = -1;
  always @(en_core) begin
    if (en_core === 1'b1) cyc_core_on = ncyc; else cyc_core_off = ncyc;
    check($realtime == t_edge || !rst_n, "en_core changed away from a clock edge");
  end
  always @(en_lo) begin
    if (en_lo === 1'b1) cyc_lo_on = ncyc; else cyc_lo_off = ncyc;
    check($realtime == t_edge || !rst_n, "en_lo changed away from a clock edge");
  end
  always @(en_core or en_lo) begin
    #0.001;  // after both settled at this instant
    check(!(en_lo === 1'b1 && en_core !== 1'b1), "en_lo on while en_core is off");
  end
  // BAND: changes only while both enables are off
  always @(band) begin
    if (rst_n) check(en_core === 1'b0 && en_lo === 1'b0, $sformatf("BAND changed to %0d while the core is enabled", band));
  end

  // ---- host actions, driven just after a falling edge (half a period of set-up and hold) ----
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #(TCLK / 4);
  endtask

  task automatic write(input logic b, input logic [7:0] c);
    if (c != last_written) begin
      pipe[pipe_tail % 16] = c;
      pipe_tail++;
      last_written = c;
    end
    wdata = {b, c};
    wr = 1'b1;
    cycles(1);
    wr = 1'b0;
    wdata = '0;
  endtask

  // a write whose code reaches the pins: two edges (staging, then the pin register)
  task automatic write_code(input logic b, input logic [7:0] c);
    int n0;
    logic [7:0] old;
    n0 = code_changes;
    old = code;
    write(b, c);
    check(code === old, $sformatf("code pins 0x%02h one edge after writing 0x%02h, not still 0x%02h (a code one edge early)",
                                  code, c, old));
    cycles(1);
    check(code === c, $sformatf("code pins 0x%02h two edges after writing 0x%02h", code, c));
    if (c != code_prev || n0 != code_changes)
      check(code_changes - n0 <= 1, $sformatf("code pins changed %0d times for one write", code_changes - n0));
  endtask

  task automatic set_enable(input logic v);
    enable = v;
    cycles(1);
  endtask

  initial begin
    int c0;
    $display("# dco_ctrl_tb: reference %0.1f ns, ON_CYC %0d, OFF_CYC %0d, SETTLE_CYC %0d", TCLK, ON_CYC, OFF_CYC, SETTLE_CYC);
    // reset
    #(TCLK * 2.25);
    check(code === 8'h88, $sformatf("code in reset 0x%02h, not 0x88", code));
    check(band === 1'b0 && en_core === 1'b0 && en_lo === 1'b0 && ready === 1'b0,
          "BAND or an enable or ready not 0 in reset");
    rst_n = 1'b1;
    cycles(3);
    check(code === 8'h88 && band === 1'b0 && en_core === 1'b0 && en_lo === 1'b0,
          "pins moved after reset without a write");

    // BAND and code while off: both taken
    write_code(1'b1, 8'h00);
    check(band === 1'b1, "BAND 1 written while off was not taken");
    check(band_refused === 1'b0, "band_refused set on a write while off");
    write_code(1'b0, 8'h88);
    check(band === 1'b0, "BAND 0 written while off was not taken");

    // enable: en_core on the next edge, en_lo ON_CYC cycles later, ready SETTLE_CYC after the code
    c0 = ncyc;
    enable = 1'b1;
    cycles(1);
    check(en_core === 1'b1, "en_core not on one edge after enable");
    check(cyc_core_on == c0 + 1, $sformatf("en_core on at cycle %0d, not %0d", cyc_core_on, c0 + 1));
    check(en_lo === 1'b0, "en_lo on with en_core");
    cycles(ON_CYC - 1);
    check(en_lo === 1'b0, "en_lo on before ON_CYC cycles");
    cycles(1);
    check(en_lo === 1'b1, "en_lo not on ON_CYC cycles after en_core");
    check(cyc_lo_on - cyc_core_on == ON_CYC, $sformatf("en_lo %0d cycles after en_core, not %0d", cyc_lo_on - cyc_core_on, ON_CYC));
    check(ready === 1'b1, "ready not 1 when running with a settled code");

    // code changes while running, each flipping every bit or one nibble: one step each
    write_code(1'b0, 8'h77);
    check(ready === 1'b0, "ready 1 right after a code change");
    cycles(SETTLE_CYC - 1);
    check(ready === 1'b0, "ready 1 before SETTLE_CYC cycles");
    cycles(1);
    check(ready === 1'b1, "ready not 1 SETTLE_CYC cycles after a code change");
    write_code(1'b0, 8'hFF);
    write_code(1'b0, 8'h00);
    write_code(1'b0, 8'h0F);
    write_code(1'b0, 8'hF0);
    // back-to-back writes: each word reaches the pins whole, in order
    write(1'b0, 8'h5A);
    write(1'b0, 8'hA5);
    cycles(1);
    check(code === 8'hA5, $sformatf("code 0x%02h after back-to-back writes, not the last word 0xA5", code));

    // BAND refused while running: held, flagged for one cycle; the code of that write is taken
    write(1'b1, 8'h3C);
    check(band_refused === 1'b1, "band_refused not set on a BAND change while running");
    check(band === 1'b0, "BAND changed while running");
    cycles(1);
    check(band_refused === 1'b0, "band_refused longer than one cycle");
    check(code === 8'h3C, "the code of a write with a refused BAND was not taken");
    // the same BAND again while running: no refusal
    write_code(1'b0, 8'h44);
    check(band_refused === 1'b0, "band_refused on a write that keeps BAND");

    // disable: en_lo off on the next edge, en_core OFF_CYC cycles later
    c0 = ncyc;
    enable = 1'b0;
    cycles(1);
    check(en_lo === 1'b0 && en_core === 1'b1, "not en_lo off first on disable");
    check(cyc_lo_off == c0 + 1, $sformatf("en_lo off at cycle %0d, not %0d", cyc_lo_off, c0 + 1));
    // BAND refused while the core is still on during the stop
    write(1'b1, 8'h44);
    check(band === 1'b0, "BAND changed while the core was stopping");
    cycles(OFF_CYC - 2);
    check(en_core === 1'b1 || OFF_CYC < 2, "en_core off before OFF_CYC cycles");
    cycles(1);
    check(en_core === 1'b0, "en_core not off OFF_CYC cycles after en_lo");
    check(cyc_core_off - cyc_lo_off == OFF_CYC, $sformatf("en_core off %0d cycles after en_lo, not %0d", cyc_core_off - cyc_lo_off, OFF_CYC));
    check(ready === 1'b0, "ready 1 while off");
    // off: BAND taken
    write_code(1'b1, 8'h44);
    check(band === 1'b1, "BAND not taken once off");

    // enable dropped during start-up: the core goes off at once, en_lo never comes on
    set_enable(1'b1);
    check(en_core === 1'b1, "en_core not on after enable");
    cycles(3);
    c0 = ncyc;
    set_enable(1'b0);
    check(en_core === 1'b0 && en_lo === 1'b0, "core not off one edge after an enable dropped during start-up");
    cycles(ON_CYC + 2);
    check(en_lo === 1'b0 && en_core === 1'b0, "an enable dropped during start-up came back on");

    // a BAND write on the edge where enable rises is refused (the core is not off after that edge)
    enable = 1'b1;
    write(1'b0, 8'h44);
    check(band === 1'b1, "BAND taken on the edge where the core came on");
    cycles(ON_CYC + 1);
    check(en_lo === 1'b1, "not running after a second enable");

    // reset while running: mid code, everything off at once
    #(TCLK / 8);
    rst_n = 1'b0;
    #1;
    check(code === 8'h88 && band === 1'b0 && en_core === 1'b0 && en_lo === 1'b0,
          "reset while running did not give 0x88, BAND 0 and both enables off");
    enable = 1'b0;
    pipe_head = pipe_tail;
    last_written = 8'h88;
    cycles(2);
    rst_n = 1'b1;
    cycles(2);

    $display("# dco_ctrl_tb: %0d checks, %0d code changes on the pins", checks, code_changes);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung bench fails by count of cycles, never by seconds
  initial begin
    repeat (2000) @(posedge clk);
    $display("# FAIL: the bench did not finish in 2000 reference cycles");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
