// Controller reset test with the ring clock stopped
`timescale 1ns/1ps

module rcf_ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       en = 1'bx;
  logic       dec = 1'bx;
  logic       force_code = 1'b0;
  logic [3:0] code_in = 4'bxxxx;
  logic [4:0] trim_coarse = 5'd13;
  logic [8:0] trim_fine = 9'd0;
  logic       drv, ref_phase, chop, rst, hold, cmp_clk, ready, clk_out;
  logic [3:0] code;
  logic [4:0] coarse_lines;
  logic [8:0] fine_lines;
  logic       fine_reset;

  rcf_ctrl dut (.*);

  int unknowns = 0;

  task automatic check(input string when);
    logic [26:0] outputs;
    outputs = {drv, ref_phase, chop, rst, hold, cmp_clk, code, ready, clk_out,
               coarse_lines, fine_lines, fine_reset};
    for (int i = 0; i < 27; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknowns++;
        $display("unknown output bit %0d %s", i, when);
      end
    end
  endtask

  initial begin
    // Hold en low with the clock stopped, as at power-up
    #1 en = 1'b0;
    #50;
    check("with en low and the clock stopped");

    // Release en, clock still stopped
    en = 1'b1;
    #50;
    check("after en rises with the clock stopped");

    // Run a few ring cycles, then stop the clock and drop en
    repeat (40) begin
      #31 clk = 1'b1;
      #31 clk = 1'b0;
    end
    check("after 40 ring cycles");
    en = 1'b0;
    #50;
    check("after en falls with the clock stopped");

    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
