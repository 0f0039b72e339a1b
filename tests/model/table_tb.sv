// table_tb: the model's frequency at every band and code, driven through its ports: BAND set while
// en = 0, the phase held (rst_phase = 1, no jitter draws), each code written and read from period_ns
// after the model's settling. Prints one line a code: "table BAND CODE F_GHZ".
`timescale 1ns/1fs
module table_tb;
  logic en = 1'b0, band = 1'b0, rst_phase = 1'b1;
  logic [7:0] code = 8'h00;
  logic clk;
  real period_ns;
  bhandclip_dco #(.SEED(1)) dut (.en, .band, .code, .rst_phase, .clk, .period_ns);
  initial begin
    for (int b = 0; b < 2; b++) begin
      en = 1'b0;
      #1.0 band = b[0];
      code = 8'h00;
      #1.0 en = 1'b1;
      for (int c = 0; c < 256; c++) begin
        code = c[7:0];
        #(dut.BHC_T_SETTLE_NS + 1.0);
        $display("table %0d %0d %.7f", b, c, 1.0 / period_ns);
      end
    end
    $finish;
  end
endmodule
