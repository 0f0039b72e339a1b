// jitter_tb: the model's accumulated jitter against its constant c (architecture, "Model").
// Runs the carrier at hi 0xFF (where c is the params file's BHC_C_HIFF) for 1e5 cycles, takes each
// rising edge's time t_k, the accumulated jitter x_k = t_k - t_0 - k T (T the mean period over the
// run) and the variance of x_{k+m} - x_k over all k at lags m = 1 to 100; its slope against the
// elapsed time m T is c (variance c t). The slope is the mean of V(m) / (m T) over the lags.
// Prints "jitter_slope_ratio R" (slope / c) and "PASS" or "FAIL" (10%).
`timescale 1ns/1fs
module jitter_tb;
`ifdef BHC_PARAMS
  `include `BHC_PARAMS
`else
  `include "params_typ.svh"
`endif
  localparam int N = 100000;
  localparam int NLAG = 9;
  int lags [NLAG] = '{1, 2, 5, 10, 20, 30, 50, 70, 100};
  logic en = 1'b0, band = 1'b1, rst_phase = 1'b0;
  logic [7:0] code = 8'hFF;
  logic clk;
  real period_ns;
  real t [0:N];
  int n = 0;
  bhandclip_dco #(.SEED(1)) dut (.en, .band, .code, .rst_phase, .clk, .period_ns);

  always @(posedge clk) begin
    if (n <= N) t[n] = $realtime;
    n++;
  end

  initial begin
    real tm, v, x0, x1, sum, ratio, c_ns;
    #1.0 en = 1'b1;
    wait (n > N);
    tm = (t[N] - t[0]) / N;                 // ns
    c_ns = BHC_C_HIFF * 1.0e9;              // c in ns (variance ns^2 per ns)
    sum = 0.0;
    for (int j = 0; j < NLAG; j++) begin
      v = 0.0;
      for (int k = 0; k + lags[j] <= N; k++) begin
        x0 = t[k] - t[0] - k * tm;
        x1 = t[k + lags[j]] - t[0] - (k + lags[j]) * tm;
        v += (x1 - x0) * (x1 - x0);
      end
      v = v / (N - lags[j] + 1);
      $display("lag %0d cycles: variance %.4e ns^2, over m T: %.4e s (c %.4e s)", lags[j], v,
               v / (lags[j] * tm) * 1.0e-9, BHC_C_HIFF);
      sum += v / (lags[j] * tm);
    end
    ratio = (sum / NLAG) / c_ns;
    $display("f_ghz %.6f", 1.0 / tm);
    $display("c_s %.6e", BHC_C_HIFF);
    $display("jitter_slope_s %.6e", sum / NLAG * 1.0e-9);
    $display("jitter_slope_ratio %.5f", ratio);
    if (ratio > 0.9 && ratio < 1.1) $display("PASS"); else $display("FAIL");
    $finish;
  end
endmodule
