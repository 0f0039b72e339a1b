// dco_ctrl: the control logic of the bhandclip DCO. It drives the DCO's digital pins from one
// reference clock: the tuning word {C[3:0], F[3:0]}, BAND, and the enables of the core (en_core)
// and of the buffer and divider (en_lo).
//
// Reference clock: 50 MHz (20 ns; the ORFS flow's constraint). Delays, in reference cycles:
//   enable:  en_core on the edge after `enable` rises; en_lo ON_CYC = 8 cycles later (160 ns), past
//            the core's start-up (t90 9.28 ns at the worse of slow_cold and fast_hot, 50 ns the
//            limit), so the divider is never clocked by a carrier still growing;
//   disable: en_lo off on the edge after `enable` falls; en_core OFF_CYC = 2 cycles later (40 ns),
//            so the divider stops before the carrier it divides.
// A code written reaches the pins two edges after the write (staging register, then the pin
// register); `ready` then stays low for SETTLE_CYC cycles: the first reference edge later than the
// DCO's code-change settling, BHC_SETTLE_NS (rtl/bhc_timing.svh, the figure the model takes too), so
// that with a 20 ns reference and 170 ns, 9 cycles (180 ns).
//
// Host port (synchronous to clk): on a clock edge with wr = 1, wdata = {BAND, C[3:0], F[3:0]} is
// taken. The code is always taken. BAND is taken only while the core is off and stays off on that
// edge (state OFF and enable = 0); otherwise the band held so far stays, band_refused is 1 for one
// cycle and the simulation prints an error. Reset (rst_n low, asynchronous) puts the pins to the
// mid code 0x88, BAND 0 and both enables 0.
`timescale 1ns/1ps
`include "bhc_timing.svh"
module dco_ctrl #(
  parameter int unsigned ON_CYC     = 8,   // en_core to en_lo, reference cycles
  parameter int unsigned OFF_CYC    = 2,   // en_lo off to en_core off, reference cycles
  parameter int unsigned REF_NS     = 20,  // reference clock period, ns
  // a new code's settling before `ready`, reference cycles: the first edge past BHC_SETTLE_NS
  parameter int unsigned SETTLE_CYC = `BHC_SETTLE_NS / REF_NS + 1
) (
  input  logic       clk,          // reference clock, 50 MHz
  input  logic       rst_n,        // asynchronous reset, active low, released in step with clk
  input  logic       enable,       // host's request: 1 runs the DCO
  input  logic       wr,           // host write strobe
  input  logic [8:0] wdata,        // {BAND, C[3:0], F[3:0]}
  output logic       en_core,      // to the core's EN (tail)
  output logic       en_lo,        // to the buffer's and divider's enable
  output logic       band,         // to BAND
  output logic [7:0] code,         // to {C3..C0, F3..F0}
  output logic       ready,        // running, with the last code settled
  output logic       band_refused  // one cycle: a write's BAND was refused (core not off)
);

  // counter width: holds the largest of ON_CYC, OFF_CYC and SETTLE_CYC (each at least 1)
  localparam int unsigned CMAX = (ON_CYC > OFF_CYC) ? ((ON_CYC > SETTLE_CYC) ? ON_CYC : SETTLE_CYC)
                                                    : ((OFF_CYC > SETTLE_CYC) ? OFF_CYC : SETTLE_CYC);
  localparam int unsigned CW = $clog2(CMAX + 1);
  localparam logic [7:0] MID_CODE = 8'h88;

  // Sequencer state. Its encoding holds the enables themselves: en_core is bit 0 and en_lo bit 1,
  // so each enable pin is a flop's Q (no decode that could glitch the tail or the divider on a state
  // change), and en_lo can be on only with en_core (S_RUN is the one state with bit 1).
  typedef enum logic [2:0] {
    S_OFF   = 3'b000,  // both enables off; BAND may change
    S_START = 3'b001,  // core on, buffer and divider waiting ON_CYC cycles
    S_RUN   = 3'b011,  // core, buffer and divider on
    S_STOP  = 3'b101   // buffer and divider off, core waiting OFF_CYC cycles
  } state_t;

  state_t         state;
  logic [CW-1:0]  cnt;         // the sequencer's cycle counter (ON_CYC, OFF_CYC)

  // Staging register of the tuning word: the host's write lands here, behind the write port's
  // logic, so the pin register below loads from a register alone.
  logic [7:0]     code_stage;
  logic           load;        // one cycle after a write: the pin register takes code_stage

  // The pin register (`code`): all eight bank bits are Q outputs of flops on one clock, one edge and
  // one load enable, with no gate of two inputs after them (synthesis may put an inverter or a
  // buffer there), so the DCO never sees a mixed old and new word.
  // `band` is its own register, written only in S_OFF.

  // Settling counter after a code reached the pins (drives `ready`).
  logic [CW-1:0]  settle;

  logic band_ok;
  assign band_ok = (state == S_OFF) && !enable;

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_OFF;
      cnt   <= '0;
    end else begin
      case (state)
        S_OFF: if (enable) begin
          state <= S_START;
          cnt   <= CW'(ON_CYC - 1);
        end
        S_START: if (!enable) begin
          state <= S_OFF;                 // en_lo never came on: the core goes off at once
        end else if (cnt == '0) begin
          state <= S_RUN;
        end else begin
          cnt <= cnt - 1'b1;
        end
        S_RUN: if (!enable) begin
          state <= S_STOP;
          cnt   <= CW'(OFF_CYC - 1);
        end
        S_STOP: if (cnt == '0) begin
          state <= S_OFF;                 // a new enable waits for the core to be off first
        end else begin
          cnt <= cnt - 1'b1;
        end
        default: state <= S_OFF;          // the unused codes of the state register
      endcase
    end
  end

  assign en_core = state[0];
  assign en_lo   = state[1];

  // host write: staging register and BAND
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_stage   <= MID_CODE;
      load         <= 1'b0;
      band         <= 1'b0;
      band_refused <= 1'b0;
    end else begin
      load         <= wr;
      band_refused <= 1'b0;
      if (wr) begin
        code_stage <= wdata[7:0];
        if (band_ok) begin
          band <= wdata[8];
        end else if (wdata[8] != band) begin
          band_refused <= 1'b1;
        end
      end
    end
  end

`ifndef SYNTHESIS
  // simulation only: a refused BAND says so (the registers are read before this edge's update)
  /* verilator lint_off SYNCASYNCNET */
  always @(posedge clk) begin
    if (rst_n && wr && !band_ok && wdata[8] != band)
      $error("dco_ctrl: BAND change to %0d refused at %0.1f ns: the core is not off (state %s, enable %0d); BAND stays %0d",
             wdata[8], $realtime, state.name(), enable, band);
  end
  /* verilator lint_on SYNCASYNCNET */
`endif

  // pin register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= MID_CODE;
    end else if (load) begin
      code <= code_stage;
    end
  end

  // settling of the last code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle <= '0;
    end else if (load) begin
      settle <= CW'(SETTLE_CYC);
    end else if (settle != '0) begin
      settle <= settle - 1'b1;
    end
  end

  assign ready = en_lo && (settle == '0) && !load;

endmodule
