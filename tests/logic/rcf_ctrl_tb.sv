// Controller testbench around a loop model
`timescale 1ns/1ps

module rcf_ctrl_tb;

  // Ring model: code 0 fastest, 4 % per code step, tune in relative units
  localparam real NOMINAL_MHZ = 16.0;
  localparam real STEP = 0.04;

  // Ring edges from en rising to the first strobe and to ready
  // Two edges release the synchroniser before the 96-cycle bias wait. The last decision is taken
  // one edge after the fourth strobe, and a 31-cycle reset period precedes the settling count.
  localparam int FIRST_STROBE = 2 + 96 + 96;
  localparam int READY_SEARCH = FIRST_STROBE + 3 * 96 + 1 + 31 + 1024;
  localparam int READY_FORCED = 2 + 96 + 1024;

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

  function automatic real code_mhz(input int c);
    return NOMINAL_MHZ * (1.0 + STEP * (8.0 - real'(c)));
  endfunction

  function automatic real ring_mhz(input logic [3:0] c, input real t);
    return code_mhz(int'(c)) * (1.0 + t);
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

  // Count ring edges since en rose, and note the strobes and ready on that count
  int edges = 0;
  int ready_edge = -1;
  int strobe_edges[$];
  logic ready_last = 1'b0;
  logic cmp_last = 1'b0;
  always @(posedge clk) begin
    #0.01;
    if (en) edges++;
    if (cmp_clk && !cmp_last) strobe_edges.push_back(edges);
    if (ready && !ready_last && ready_edge < 0) ready_edge = edges;
    cmp_last = cmp_clk;
    ready_last = ready;
  end

  // Expected search result: the slowest code still faster than the null
  function automatic logic [3:0] expected_code(input real target);
    logic [3:0] best = 4'd0;
    for (int c = 0; c < 16; c++) if (ring_mhz(4'(c), 0.0) > target) best = 4'(c);
    return best;
  endfunction

  task automatic wait_edges(input int count);
    wait (edges >= count);
  endtask

  // Raise en, with the null and the code inputs of this wake-up
  task automatic enable(input real target, input bit forced, input logic [3:0] forced_value);
    null_mhz = target;
    force_code = forced;
    code_in = forced_value;
    restart();
  endtask

  task automatic restart;
    tune = 0.0;
    cycle = -1;
    edges = 0;
    ready_edge = -1;
    strobe_edges.delete();
    cmp_last = 1'b0;
    ready_last = 1'b0;
    en = 1'b1;
    running = 1'b1;
  endtask

  // Check one whole wake-up from the last rise of en
  task automatic check_wakeup(input bit forced, input logic [3:0] expected);
    wait_edges(3);
    if (!rst) fail("rst low during the bias wait");
    if (ready) fail("ready high during the bias wait");

    wait_edges(600);
    if (code !== expected) fail($sformatf("code %0d, expected %0d", code, expected));
    if (rst) fail("rst still high after the search");
    if (forced) begin
      if (strobe_edges.size() != 0) fail("comparator strobed during a warm start");
    end else begin
      if (strobe_edges.size() != 4)
        fail($sformatf("%0d comparator strobes, expected 4", strobe_edges.size()));
      foreach (strobe_edges[i])
        if (strobe_edges[i] != FIRST_STROBE + 96 * i)
          fail($sformatf("strobe %0d at edge %0d, expected %0d", i, strobe_edges[i], FIRST_STROBE + 96 * i));
    end

    wait_edges(1800);
    if (!ready) fail("ready low after the settling count");
    if (ready_edge != (forced ? READY_FORCED : READY_SEARCH))
      fail($sformatf("ready at edge %0d, expected %0d", ready_edge, forced ? READY_FORCED : READY_SEARCH));
    if (code !== expected) fail($sformatf("code %0d in lock, expected %0d", code, expected));
    if (!forced && strobe_edges.size() != 4) fail("comparator strobed after the search");
    if (forced && strobe_edges.size() != 0) fail("comparator strobed after a warm start");
  endtask

  task automatic wake(input real target, input bit forced, input logic [3:0] forced_value);
    enable(target, forced, forced_value);
    check_wakeup(forced, forced ? forced_value : expected_code(target));
  endtask

  task automatic sleep;
    en = 1'b0;
    running = 1'b0;
    #1000;
    if (rst !== 1'b1 || ready !== 1'b0 || drv !== 1'b0 || cmp_clk !== 1'b0)
      fail("outputs not cleared while en is low");
  endtask

  // Drop en for a number of ring cycles at an edge count, then check the whole wake-up that follows
  task automatic pulse_en(input int at_edge, input int cycles, input bit ring_stops, input real target);
    real period_ns;
    enable(target, 1'b0, 4'd0);
    wait_edges(at_edge);
    period_ns = 1000.0 / ring_mhz(code, tune);
    en = 1'b0;
    if (ring_stops) running = 1'b0;
    #(period_ns * (real'(cycles) + 0.25));
    restart();
    check_wakeup(1'b0, expected_code(target));
    sleep();
  endtask

  initial begin
    real target;
    #100;

    // Search with the null inside each coarse step, near either end of the step
    for (int c = 0; c < 16; c++) begin
      foreach (fractions[i]) begin
        target = code_mhz(c + 1) + fractions[i] * (code_mhz(c) - code_mhz(c + 1));
        $display("rcf_ctrl_tb: search with the null at %.3f MHz, expecting code %0d", target, c);
        if (expected_code(target) != 4'(c)) fail($sformatf("model puts %.3f MHz in code %0d", target, c));
        enable(target, 1'b0, 4'd0);
        check_wakeup(1'b0, 4'(c));
        sleep();
      end
    end

    // Search with the null outside the coarse range
    foreach (outside[i]) begin
      $display("rcf_ctrl_tb: search with the null at %.2f MHz", outside[i]);
      wake(outside[i], 1'b0, 4'd0);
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
    sleep();

    // Short en pulses during the search and the settling count, with the ring stopped or running
    foreach (pulse_cycles[i]) begin
      for (int stops = 0; stops < 2; stops++) begin
        $display("rcf_ctrl_tb: en low for %0d ring cycles during the search, ring %s",
                 pulse_cycles[i], stops ? "stopped" : "running");
        pulse_en(300, pulse_cycles[i], stops != 0, 17.3);
        $display("rcf_ctrl_tb: en low for %0d ring cycles during the settling count, ring %s",
                 pulse_cycles[i], stops ? "stopped" : "running");
        pulse_en(900, pulse_cycles[i], stops != 0, 13.9);
      end
    end

    // force is sampled in the last cycle of the bias wait, and a forced code follows code_in until then.
    // Later changes must leave the search, the code, the settling count and the lock as they are.
    $display("rcf_ctrl_tb: force raised and code_in changed during the bias wait");
    enable(16.0, 1'b0, 4'd0);
    fork
      check_wakeup(1'b1, 4'd9);
      begin
        wait_edges(30);
        force_code = 1'b1;
        code_in = 4'd5;
        wait_edges(60);
        code_in = 4'd9;
      end
    join
    sleep();

    $display("rcf_ctrl_tb: force dropped during the bias wait");
    enable(19.0, 1'b1, 4'd3);
    fork
      check_wakeup(1'b0, expected_code(19.0));
      begin
        wait_edges(50);
        force_code = 1'b0;
      end
    join
    sleep();

    $display("rcf_ctrl_tb: force raised and code_in changed during the search");
    enable(15.1, 1'b0, 4'd0);
    fork
      check_wakeup(1'b0, expected_code(15.1));
      begin
        wait_edges(250);
        force_code = 1'b1;
        code_in = ~expected_code(15.1);
        wait_edges(400);
        code_in = 4'd0;
        wait_edges(480);
        force_code = 1'b0;
      end
    join
    sleep();

    $display("rcf_ctrl_tb: force and code_in changed during the settling count and in lock");
    enable(12.5, 1'b0, 4'd0);
    fork
      check_wakeup(1'b0, expected_code(12.5));
      begin
        wait_edges(700);
        force_code = 1'b1;
        code_in = 4'd1;
        wait_edges(900);
        force_code = 1'b0;
        wait_edges(1600);
        force_code = 1'b1;
        code_in = 4'd14;
      end
    join
    sleep();

    $display("rcf_ctrl_tb: force dropped and code_in changed during the settling count after a warm start");
    enable(20.7, 1'b1, 4'd11);
    fork
      check_wakeup(1'b1, 4'd11);
      begin
        wait_edges(500);
        force_code = 1'b0;
        code_in = 4'd2;
        wait_edges(1300);
        force_code = 1'b1;
      end
    join
    sleep();

    $display("failures = %0d", failures);
    $finish;
  end

  real fractions[] = '{0.1, 0.9};
  real outside[] = '{10.0, 22.0};
  int  pulse_cycles[] = '{1, 3};

endmodule
