// Controller with vector ports for d_cosim
`timescale 1ns/1ps

module rcf_ctrl_cosim (
  input  logic [21:0] inputs,
  output logic [26:0] outputs
);

  // Unpack the inputs
  logic       clk;
  logic       en;
  logic       dec;
  logic       force_code;
  logic [3:0] code_in;
  logic [4:0] trim_coarse;
  logic [8:0] trim_fine;
  assign {clk, en, dec, force_code, code_in, trim_coarse, trim_fine} = inputs;

  logic       drv;
  logic       ref_phase;
  logic       chop;
  logic       rst;
  logic       hold;
  logic       cmp_clk;
  logic [3:0] code;
  logic       ready;
  logic       clk_out;
  logic [4:0] coarse_lines;
  logic [8:0] fine_lines;
  logic       fine_reset;

  rcf_ctrl u_ctrl (
    .clk        (clk),
    .en         (en),
    .dec        (dec),
    .force_code (force_code),
    .code_in    (code_in),
    .trim_coarse (trim_coarse),
    .trim_fine  (trim_fine),
    .drv        (drv),
    .ref_phase  (ref_phase),
    .chop       (chop),
    .rst        (rst),
    .hold       (hold),
    .cmp_clk    (cmp_clk),
    .code       (code),
    .ready      (ready),
    .clk_out    (clk_out),
    .coarse_lines (coarse_lines),
    .fine_lines (fine_lines),
    .fine_reset (fine_reset)
  );

  // Pack the outputs
  assign outputs = {drv, ref_phase, chop, rst, hold, cmp_clk, code, ready, clk_out,
                    coarse_lines, fine_lines, fine_reset};

endmodule
