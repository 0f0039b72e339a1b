// ctrl_model_tb: the control logic (rtl/dco_ctrl.sv) driving the DCO's real-number model
// (model/bhandclip_dco.sv, module bhandclip_dco) through the pins, for Verilator (--binary --timing)
// and Icarus (-g2012). A code written through the host port moves the model's frequency to the
// value of that code: the value the model gives for it from a fresh start (the code and BAND
// written while off, then enabled), which is the model's table entry. Every failed check prints
// one line starting "# FAIL"; the last line is "failures = N".
// Checks, at each band: a fresh start of each code of the list gives a period, with the clock's
// mean edge spacing equal to period_ns; frequency rises with code; period_ns is 0 while EN is off;
// for each code change while running, the period measured from the logic's `ready` on, with no
// further wait, equals the new code's fresh-start period (design review RV9: the logic and the model
// share one settling figure, rtl/bhc_timing.svh), and no period during the change lies outside the
// span of the old and new codes' (an intermediate code on the pins would).
`timescale 1ns/1fs
module ctrl_model_tb;
  localparam real TCLK   = 20.0;     // the 50 MHz reference
  localparam int  NMEAS  = 256;      // carrier cycles in each period measurement
  localparam real TOL    = 1e-4;     // relative: under half a fine step (about 0.06% a step)
  localparam int  NCODES = 5;
  // the codes compared, in rising order: the end codes, the mid code, the all-bits flip below it
  // and the top coarse step
  function automatic logic [7:0] code_of(input int i);
    case (i)
      0: return 8'h00;
      1: return 8'h77;
      2: return 8'h88;
      3: return 8'hF0;
      default: return 8'hFF;
    endcase
  endfunction

  logic       clk = 1'b0, rst_n = 1'b0, enable = 1'b0, wr = 1'b0;
  logic [8:0] wdata = '0;
  logic       en_core, en_lo, band, ready, band_refused;
  logic [7:0] code;
  logic       lo_clk;
  real        period_ns;

  dco_ctrl u_ctrl (
    .clk, .rst_n, .enable, .wr, .wdata, .en_core, .en_lo, .band, .code, .ready, .band_refused);

  // the model's one EN is the core's; en_lo (buffer and divider) has no pin of its own on the DCO
  // yet. The phase is held at 0 while the core is off.
  bhandclip_dco #(.SEED(1)) u_dco (
    .en(en_core), .band(band), .code(code), .rst_phase(!en_core), .clk(lo_clk), .period_ns(period_ns));

  always #(TCLK / 2) clk = ~clk;

  int failures = 0;
  int checks = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("# FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // carrier periods: each rising edge's spacing, and period_ns at that edge
  realtime t_last = 0.0;
  real     edge_period = 0.0;
  int      nedges = 0;
  // the span every period must stay in while a code change is watched
  bit      watch = 1'b0;
  real     span_lo, span_hi;
  int      span_bad = 0;
  real     span_worst = 0.0;
  always @(posedge lo_clk) begin
    if (t_last > 0.0) edge_period = $realtime - t_last;
    t_last = $realtime;
    nedges++;
    if (watch && nedges > 2) begin
      if (edge_period < span_lo * (1.0 - 10.0 * TOL) || edge_period > span_hi * (1.0 + 10.0 * TOL)) begin
        span_bad++;
        span_worst = edge_period;
      end
    end
  end

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #(TCLK / 4);
  endtask

  task automatic write(input logic b, input logic [7:0] c);
    wdata = {b, c};
    wr = 1'b1;
    cycles(1);
    wr = 1'b0;
  endtask

  // mean period over NMEAS carrier cycles: from the edges, and from period_ns at the edges
  task automatic measure(output real p_edges, output real p_model);
    realtime t0;
    real     acc;
    @(posedge lo_clk);
    t0 = $realtime;
    acc = 0.0;
    repeat (NMEAS) begin
      @(posedge lo_clk);
      acc += period_ns;
    end
    p_edges = ($realtime - t0) / NMEAS;
    p_model = acc / NMEAS;
  endtask

  task automatic wait_settled();
    int n;
    n = 0;
    while (!ready && n < 100) begin cycles(1); n++; end
    check(ready === 1'b1, "the logic not ready within 100 reference cycles");
  endtask

  function automatic bit close(input real a, input real b);
    return (a > 0.0) && (b > 0.0) && ((a > b ? a - b : b - a) <= TOL * b);
  endfunction

  real fresh [2][NCODES];

  task automatic fresh_start(input logic b, input int i);
    real pe, pm;
    enable = 1'b0;
    cycles(4);
    check(en_core === 1'b0, "core not off before a fresh start");
    check(period_ns == 0.0, $sformatf("period_ns %0g while EN is off, not 0", period_ns));
    write(b, code_of(i));
    cycles(1);
    check(band === b && code === code_of(i), $sformatf("pins not at BAND %0d, code 0x%02h before EN", b, code_of(i)));
    enable = 1'b1;
    wait_settled();
    measure(pe, pm);
    fresh[b][i] = pm;
    check(close(pe, pm), $sformatf("BAND %0d code 0x%02h: clock edges every %0.6f ns, period_ns %0.6f", b, code_of(i), pe, pm));
    $display("# fresh start: BAND %0d code 0x%02h period %0.6f ns (%0.4f GHz)", b, code_of(i), pm, 1.0 / pm);
  endtask

  // a code change while running: index i to index j
  task automatic move(input logic b, input int i, input int j);
    real pe, pm;
    span_lo = fresh[b][i] < fresh[b][j] ? fresh[b][i] : fresh[b][j];
    span_hi = fresh[b][i] < fresh[b][j] ? fresh[b][j] : fresh[b][i];
    span_bad = 0;
    watch = 1'b1;
    write(b, code_of(j));
    wait_settled();
    watch = 1'b0;
    check(span_bad == 0, $sformatf("BAND %0d 0x%02h to 0x%02h: %0d periods outside the two codes' span (one %0.6f ns, span %0.6f to %0.6f)",
                                   b, code_of(i), code_of(j), span_bad, span_worst, span_lo, span_hi));
    measure(pe, pm);
    check(close(pm, fresh[b][j]), $sformatf("BAND %0d 0x%02h to 0x%02h: period %0.6f ns, the code's own %0.6f ns",
                                            b, code_of(i), code_of(j), pm, fresh[b][j]));
    check(close(pe, pm), $sformatf("BAND %0d after 0x%02h to 0x%02h: clock edges every %0.6f ns, period_ns %0.6f",
                                   b, code_of(i), code_of(j), pe, pm));
  endtask

  initial begin
    $display("# ctrl_model_tb: reference %0.1f ns, judged from `ready` with no further wait, %0d cycles a measurement",
             TCLK, NMEAS);
    #(TCLK * 2.25);
    rst_n = 1'b1;
    cycles(2);
    for (int b = 0; b < 2; b++) begin
      for (int i = 0; i < NCODES; i++) fresh_start(b[0], i);
      for (int i = 1; i < NCODES; i++)
        check(fresh[b][i] < fresh[b][i-1], $sformatf("BAND %0d: frequency not higher at 0x%02h than at 0x%02h", b, code_of(i), code_of(i-1)));
      // running: from the last fresh start (0xFF) through the list, with the all-bits flip 0x77 to
      // 0x88 and back
      move(b[0], 4, 0);   // FF -> 00
      move(b[0], 0, 2);   // 00 -> 88
      move(b[0], 2, 1);   // 88 -> 77
      move(b[0], 1, 2);   // 77 -> 88
      move(b[0], 2, 3);   // 88 -> F0
      move(b[0], 3, 4);   // F0 -> FF
    end
    enable = 1'b0;
    cycles(4);
    check(period_ns == 0.0, "period_ns not 0 after the last disable");
    $display("# ctrl_model_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung bench fails by count of reference cycles, never by seconds
  initial begin
    repeat (20000) @(posedge clk);
    $display("# FAIL: the bench did not finish in 20000 reference cycles");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
