// Controller testbench around a loop model
`timescale 1ns/1ps

module rcf_ctrl_tb;

  // Ring model: code 0 fastest, 4 % per code step, tune in relative units
  localparam real NOMINAL_MHZ = 16.0;
  localparam real STEP = 0.04;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       dec = 1'b0;
  logic       force_code = 1'b0;
  logic [3:0] code_in = 4'd0;
  logic       drv, ref_phase, chop, rst, hold, cmp_clk, ready;
  logic [3:0] code;

  rcf_ctrl dut (.*);

  int   failures = 0;
  real  null_mhz = NOMINAL_MHZ;
  real  tune = 0.0;
  bit   running = 1'b0;

  function automatic real ring_mhz(input logic [3:0] c, input real t);
    return NOMINAL_MHZ * (1.0 + STEP * (8.0 - real'(c))) * (1.0 + t);
  endfunction

  // Run the ring while enabled
  always begin
    if (running) begin
      #(500.0 / ring_mhz(code, tune)) clk = ~clk;
    end else begin
      clk = 1'b0;
      @(posedge running);
    end
  end

  // Integrate the frequency error while rst is low; the comparator sees its sign
  always @(posedge drv) begin
    if (rst) tune = 0.0;
    else tune = tune - 0.05 * (ring_mhz(code, tune) / null_mhz - 1.0);
  end
  always @(posedge cmp_clk) dec = tune < 0.0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
  endtask

  // Check the phase outputs against a cycle count from the drive edge
  int cycle = -1;
  int cmp_count = 0;
  logic drv_last = 1'b0;
  logic chop_last = 1'b0;
  always @(posedge clk) begin
    #0.01;
    if (drv && !drv_last) cycle = 0;
    else if (cycle >= 0) cycle = (cycle + 1) % 32;
    drv_last = drv;
    if (cycle >= 0 && en) begin
      if (drv !== (cycle < 16)) fail($sformatf("drv wrong in cycle %0d", cycle));
      if (ref_phase !== (cycle >= 4 && cycle < 20)) fail($sformatf("ref wrong in cycle %0d", cycle));
      if (hold !== (cycle == 14 || cycle == 30)) fail($sformatf("hold wrong in cycle %0d", cycle));
      if (chop !== chop_last && cycle != 10) fail($sformatf("chop toggled in cycle %0d", cycle));
    end
    chop_last = chop;
  end
  always @(posedge cmp_clk) cmp_count++;

  // Expected search result: the slowest code still faster than the null
  function automatic logic [3:0] expected_code(input real target);
    logic [3:0] best = 4'd0;
    for (int c = 0; c < 16; c++) if (ring_mhz(4'(c), 0.0) > target) best = 4'(c);
    return best;
  endfunction

  task automatic wake(input real target, input bit forced, input logic [3:0] forced_value);
    null_mhz = target;
    force_code = forced;
    code_in = forced_value;
    tune = 0.0;
    cmp_count = 0;
    cycle = -1;
    en = 1'b1;
    running = 1'b1;
    repeat (3) @(posedge clk);
    if (!rst) fail("rst low during the bias wait");
    if (ready) fail("ready high during the bias wait");
    repeat (600) @(posedge clk);
    if (forced) begin
      if (code !== forced_value) fail($sformatf("forced code %0d, got %0d", forced_value, code));
      if (cmp_count != 0) fail("comparator strobed during a warm start");
    end else begin
      if (code !== expected_code(target))
        fail($sformatf("null %.2f MHz: code %0d, expected %0d", target, code, expected_code(target)));
      if (cmp_count != 4) fail($sformatf("%0d comparator strobes, expected 4", cmp_count));
    end
    if (rst) fail("rst still high after the search");
    repeat (1100) @(posedge clk);
    if (!ready) fail("ready low after the settling count");
  endtask

  task automatic sleep;
    en = 1'b0;
    running = 1'b0;
    #1000;
    if (rst !== 1'b1 || ready !== 1'b0 || drv !== 1'b0 || cmp_clk !== 1'b0)
      fail("outputs not cleared while en is low");
  endtask

  initial begin
    #100;

    // Search at nulls across the coarse range
    foreach (targets[i]) begin
      $display("rcf_ctrl_tb: search with the null at %.2f MHz", targets[i]);
      wake(targets[i], 1'b0, 4'd0);
      sleep();
    end

    // Warm start
    $display("rcf_ctrl_tb: warm start at code 11");
    wake(14.0, 1'b1, 4'd11);
    sleep();

    // Power-down in the middle of a search, clock stopped, then wake again
    $display("rcf_ctrl_tb: power-down during the search");
    null_mhz = 15.0;
    cycle = -1;
    en = 1'b1;
    running = 1'b1;
    repeat (250) @(posedge clk);
    sleep();
    wake(15.0, 1'b0, 4'd0);

    $display("failures = %0d", failures);
    $finish;
  end

  real targets[] = '{11.0, 12.5, 13.9, 15.1, 16.0, 17.3, 19.0, 20.7, 22.0};

endmodule
