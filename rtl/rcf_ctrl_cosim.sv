// Controller with vector ports for d_cosim
`timescale 1ns/1ps

module rcf_ctrl_cosim (
  input  logic [7:0]  inputs,
  output logic [11:0] outputs
);

  // Unpack the inputs
  logic       clk;
  logic       en;
  logic       dec;
  logic       force_code;
  logic [3:0] code_in;
  assign {clk, en, dec, force_code, code_in} = inputs;

  logic       drv;
  logic       ref_phase;
  logic       chop;
  logic       rst;
  logic       hold;
  logic       cmp_clk;
  logic [3:0] code;
  logic       ready;
  logic       clk_out;

  rcf_ctrl u_ctrl (
    .clk        (clk),
    .en         (en),
    .dec        (dec),
    .force_code (force_code),
    .code_in    (code_in),
    .drv        (drv),
    .ref_phase  (ref_phase),
    .chop       (chop),
    .rst        (rst),
    .hold       (hold),
    .cmp_clk    (cmp_clk),
    .code       (code),
    .ready      (ready),
    .clk_out    (clk_out)
  );

  // Pack the outputs
  assign outputs = {drv, ref_phase, chop, rst, hold, cmp_clk, code, ready, clk_out};

endmodule
