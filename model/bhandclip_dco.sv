// bhandclip_dco: real-number model of the bhandclip DCO for chip-level PLL simulation (architecture,
// "Model"; Icarus `iverilog -g2012`, Verilator `--binary --timing`).
//
// Carrier. f(BAND, CODE) is the lower root of the coupled-resonator equation
//     (1 - k^2) Lp Ls Cp Cs w^4 - (Lp Cp + Ls Cs) w^2 + 1 = 0,
//     Cp = CP_FIX + BAND's C + C3's + C2's + C1's + C0's C        (one drain, differential mode)
//     Cs = KLS CS_FIX + F3's + F2's + F1's + F0's C                (one gate, differential mode)
// each bit adding its on C while at 0 and its off C while at 1 (a bit at 1 takes its units out, so the
// frequency rises with CODE; BAND = 1 is the high range). Lp, Ls, k, the fixed C and each bit's C come
// from AC runs of the transistors at the EN operating point; KLS, the one large-signal factor (on the
// gate side's fixed C, where the gm pair's gates sit), from a transient at 0x44 of each range
// (KLS_LO, KLS_HI). scripts/model_fit.tcl fits them at one corner and says how and why.
//
// Jitter. Each period is 1/f + N(0, c/f): variance c/f with c = L(df) df^2 / f^2 at df = 1 MHz, L the
// phase-noise estimate normalised to 4 GHz (so c = L_4G df^2 / (4 GHz)^2, the same at every carrier
// for one L). c moves linearly with the carrier between its figures at hi 00 and hi FF, held beyond
// them; the low range, where no chain ran, takes the high range's c at the same carrier. The
// accumulated jitter's variance then grows as c t (tests/model/jitter_tb.sv holds it within 10%).
// Draws: $dist_normal with a seed variable started at SEED (each simulator repeats its own sequence).
//
// Code changes. A CODE written takes effect BHC_T_SETTLE_NS after it is written (at the first rising
// edge after that), the settling that the transistors show when units switch while running (design
// failures, entry 9: a unit switched off leaves its switch nodes at 0 V, which return to their bias
// through the unit's bias resistors (50 kohm then, 65 kohm rhigh at typ now), and a slower tail follows); the figure (170 ns, shared with the logic) and its run are stated at
// BHC_T_SETTLE_NS below. The first valid code
// ever written takes effect at once (the transistors start settled from the EN-low operating point,
// as every bench does). Start-up (about 9 ns to 90% of the amplitude, the startup bench) is not
// modelled: the carrier starts at its frequency at EN.
//
// Phase. rst_phase = 1 holds the carrier at phase 0, clk low; released (with en = 1), the first rising
// edge comes half a period later. en = 0 stops the carrier at once (clk low, period_ns 0).
//
// Bad input ($error, and no frequency is computed from it): CODE with an x or z bit while en = 1, or
// at en's rise (the carrier then does not start until CODE is valid; while running it keeps the last
// valid code's frequency); BAND changed while en = 1 (the range latched at en's rise is kept); BAND, EN
// or rst_phase x or z where they are used.
//
// Constants: `define BHC_CORNER_<NAME> (TYP, SLOW_COLD, SLOW_HOT, FAST_COLD, FAST_HOT) picks
// model/params_<name>.svh, or `define BHC_PARAMS "<path>" any include written by model_fit.tcl; with
// neither, typ. Give the simulator -I model (or the folder of the include) and -I rtl (bhc_timing.svh).
`timescale 1ns/1fs
`include "bhc_timing.svh"
module bhandclip_dco #(
  parameter string PARAMS = "",   // not used by the port list; the include is chosen by defines
  parameter int    SEED   = 1     // fixed seed of the jitter draws
) (
  input  logic       en,          // EN: 1 runs the carrier
  input  logic       band,        // BAND: 1 the high range (change only while en = 0)
  input  logic [7:0] code,        // CODE = {C3..C0, F3..F0}
  input  logic       rst_phase,   // 1 holds the carrier's phase at 0 (clk low)
  output logic       clk,         // the carrier as a clock
  output real        period_ns    // its present period, ns (0 while en = 0)
);
`ifdef BHC_PARAMS
  `include `BHC_PARAMS
`elsif BHC_CORNER_SLOW_COLD
  `include "params_slow_cold.svh"
`elsif BHC_CORNER_SLOW_HOT
  `include "params_slow_hot.svh"
`elsif BHC_CORNER_FAST_COLD
  `include "params_fast_cold.svh"
`elsif BHC_CORNER_FAST_HOT
  `include "params_fast_hot.svh"
`else
  `include "params_typ.svh"
`endif

  localparam real PI = 3.14159265358979323846;
  // Code-change settling, ns: BHC_SETTLE_NS of rtl/bhc_timing.svh, the one figure that the control
  // logic's `ready` takes too (design review RV9). Measured by one transient at typ (hi 0x00 to 0xFF
  // written at 20 ns while running, 4 ps step, 520 ns; frequency over 20-cycle windows against a fresh
  // start at hi 0xFF on the same step, 4.311236 GHz; 2026-12-21, design failures, entry 84): +1.24% 20
  // ns after the write, within 1% from 66 ns, within 0.5% from 161 ns, then through the fresh start's
  // value near 260 ns to -0.23% 360 ns after the write, -0.18% 460 ns after (a slower node). The
  // reverse step (hi 0xFF to 0x00, 2 ps, 120 ns) is within 0.5% from about 60 ns. The figure is the
  // 0.5% point of the slower direction, the model's own accuracy (row model_freq), rounded up to 10 ns:
  // 170 ns. The transistors' tail beyond it is not modelled.
  localparam real BHC_T_SETTLE_NS = real'(`BHC_SETTLE_NS);

  // ---- the equations ----
  // lower root of the coupled-resonator quartic, Hz
  function automatic real f_coupled(input real lp, input real ls, input real k, input real cp, input real cs);
    real a, b, w2;
    a  = (1.0 - k * k) * lp * ls * cp * cs;
    b  = lp * cp + ls * cs;
    w2 = (b - $sqrt(b * b - 4.0 * a)) / (2.0 * a);
    return $sqrt(w2) / (2.0 * PI);
  endfunction

  // a bit's C: its on C while at 0, its off C while at 1 (a bit at 1 takes its units out)
  function automatic real bit_c(input logic b, input real c_on, input real c_off);
    return b ? c_off : c_on;
  endfunction

  // one drain's C: the fixed part plus each drain bit's on or off C (BAND, C3..C0)
  function automatic real cap_p(input logic b, input logic [3:0] c);
    return BHC_CP_FIX + bit_c(b, BHC_CON_BAND, BHC_COFF_BAND)
         + bit_c(c[3], BHC_CON_C3, BHC_COFF_C3) + bit_c(c[2], BHC_CON_C2, BHC_COFF_C2)
         + bit_c(c[1], BHC_CON_C1, BHC_COFF_C1) + bit_c(c[0], BHC_CON_C0, BHC_COFF_C0);
  endfunction

  // one gate's C: the fixed part, with the range's large-signal factor, plus each fine bit's on or
  // off C (F3..F0)
  function automatic real cap_s(input logic b, input logic [3:0] f);
    return (b ? BHC_KLS_HI : BHC_KLS_LO) * BHC_CS_FIX
         + bit_c(f[3], BHC_CON_F3, BHC_COFF_F3) + bit_c(f[2], BHC_CON_F2, BHC_COFF_F2)
         + bit_c(f[1], BHC_CON_F1, BHC_COFF_F1) + bit_c(f[0], BHC_CON_F0, BHC_COFF_F0);
  endfunction

  // the carrier at a band and code, Hz
  function automatic real f_carrier(input logic b, input logic [7:0] cd);
    return f_coupled(BHC_LP, BHC_LS, BHC_K, cap_p(b, cd[7:4]), cap_s(b, cd[3:0]));
  endfunction

  // the jitter constant c at a carrier, s: linear in f between hi 00 and hi FF, held beyond
  function automatic real c_jitter(input real f);
    real f00, fff, x;
    f00 = f_carrier(1'b1, 8'h00);
    fff = f_carrier(1'b1, 8'hFF);
    x = (f - f00) / (fff - f00);
    if (x < 0.0) x = 0.0;
    if (x > 1.0) x = 1.0;
    return BHC_C_HI00 + x * (BHC_C_HIFF - BHC_C_HI00);
  endfunction

  // ---- state ----
  real        f_now = 0.0;      // carrier in effect, Hz
  logic [7:0] code_due;         // code in effect (written and settled)
  logic       have_code = 1'b0; // a valid code has been written
  logic       band_q;           // range latched at en's rise
  logic       held = 1'b0;      // en = 1 with the phase held (rst_phase = 1)
  real        pend_t[$];        // written codes waiting for their settling: due time (ns) and code
  logic [7:0] pend_c[$];
  event       code_written;     // a valid code joined the queue
  integer     seed_v = SEED;
  int         gen = 0;          // counts stops (en falling, rst_phase rising): ends a running cycle

  // a code write: x or z is refused with a message; a valid one takes effect after the settling
  always @(code) begin
    if ($isunknown(code)) begin
      if (en === 1'b1)
        $error("bhandclip_dco: CODE = %b has x or z bits at %.3f ns: refused, the carrier keeps code 0x%02h (%.6f GHz)",
               code, $realtime, code_due, f_now * 1e-9);
    end else if (!have_code) begin
      code_due  = code;
      have_code = 1'b1;
    end else begin
      pend_t.push_back($realtime + BHC_T_SETTLE_NS);
      pend_c.push_back(code);
      -> code_written;
    end
  end

  // the settling: each written code takes effect at its due time, in order
  initial forever begin
    if (pend_t.size() == 0) @(code_written);
    else begin
      #(pend_t[0] - $realtime);
      code_due = pend_c[0];
      void'(pend_t.pop_front());
      void'(pend_c.pop_front());
    end
  end

  // BAND may change only while en = 0
  always @(band) begin
    if (en === 1'b1)
      $error("bhandclip_dco: BAND changed to %b at %.3f ns while en = 1: refused, the range stays %s until en falls",
             band, $realtime, band_q ? "high" : "low");
  end

  always @(en, rst_phase) begin
    if ($realtime > 0 && ($isunknown(en) || $isunknown(rst_phase)))
      $error("bhandclip_dco: en = %b, rst_phase = %b at %.3f ns: x or z, the carrier stops", en, rst_phase, $realtime);
  end

  // a stop (en falling, rst_phase rising) takes clk low at once and ends the running cycle
  always @(negedge en or posedge rst_phase) begin
    gen = gen + 1;
    clk = 1'b0;
  end

  // while the phase is held, a settled code still moves the frequency and period_ns
  always @(code_due) begin
    if (held) begin
      f_now = f_carrier(band_q, code_due);
      period_ns = 1.0e9 / f_now;
    end
  end

  // one period: 1/f plus its jitter draw, ns
  function automatic real draw_period(input real f);
    real n;
    n = $dist_normal(seed_v, 0, 1000000) * 1.0e-6;
    return (1.0 / f + $sqrt(c_jitter(f) / f) * n) * 1.0e9;
  endfunction

  // ---- the carrier ----
  // Edges are scheduled at absolute times (t_rise, t_fall, kept in real ns), so that the simulator's
  // rounding to its precision never accumulates. A stop shorter than the rest of the half period
  // under way restarts at the end of that half period (the process sleeps until then).
  real t_rise, t_fall, tp;
  int  g;
  initial begin
    clk = 1'b0;
    period_ns = 0.0;
    forever begin
      // stopped: wait for en's rise, latch the range, need a valid code
      clk = 1'b0;
      period_ns = 0.0;
      f_now = 0.0;
      held = 1'b0;
      wait (en === 1'b1);
      band_q = band;
      if ($isunknown(band)) begin
        $error("bhandclip_dco: BAND = %b at en's rise (%.3f ns): the carrier does not start", band, $realtime);
        wait (en !== 1'b1);
        continue;
      end
      if ($isunknown(code)) begin
        $error("bhandclip_dco: CODE = %b has x or z bits at en's rise (%.3f ns): the carrier waits for a valid code",
               code, $realtime);
        wait (en !== 1'b1 || !$isunknown(code));
        if (en !== 1'b1) continue;
        #0;  // let the code's write take effect first
      end
      if (!have_code) begin
        code_due  = code;   // the first valid code: in effect at once (started from the EN-low op)
        have_code = 1'b1;
      end
      while (en === 1'b1) begin
        f_now = f_carrier(band_q, code_due);
        period_ns = 1.0e9 / f_now;
        // rst_phase = 1: phase held at 0, clk low
        if (rst_phase !== 1'b0) begin
          clk = 1'b0;
          held = 1'b1;
          wait (en !== 1'b1 || rst_phase === 1'b0);
          held = 1'b0;
          continue;
        end
        // from phase 0 (clk low) the first rising edge comes half a period on
        g = gen;
        t_rise = $realtime + 0.5e9 / f_now;
        while (gen == g) begin
          #(t_rise - $realtime);
          if (gen != g) break;
          // a rising edge: the settled code sets this period, drawn with its jitter
          f_now = f_carrier(band_q, code_due);
          tp = draw_period(f_now);
          period_ns = tp;
          clk = 1'b1;
          t_fall = t_rise + 0.5 * tp;
          t_rise = t_rise + tp;
          #(t_fall - $realtime);
          if (gen != g) break;
          clk = 1'b0;
        end
      end
    end
  end
endmodule
