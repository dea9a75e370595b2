// Controller testbench around a loop model
`timescale 1ns/1ps

module rcf_ctrl_tb;

  // Ring model: code 0 fastest, 4 % per code step, tune in relative units
  localparam real NOMINAL_MHZ = 16.0;
  localparam real STEP = 0.04;

  // Wake-up schedule in ring edges from en rising
  // Two edges release the synchroniser, the bias wait ends 24 edges later, and each search
  // step holds rst for the cycle after the decision (two in the first step), integrates one
  // drive period, and strobes the comparator on the edge that ends it.
  localparam int BIAS_END = 2 + 24;
  localparam int FIRST_RELEASE = BIAS_END + 2;
  localparam int SEARCH_STEP = 34;
  localparam int WINDOW = 32;
  localparam int SEARCH_BITS = 4;
  localparam int LAST_DECISION = FIRST_RELEASE + (SEARCH_BITS - 1) * SEARCH_STEP + WINDOW + 1;
  localparam int LOOP_SEARCH = aligned(LAST_DECISION + 2);
  localparam int LOOP_FORCED = aligned(BIAS_END + 1);
  localparam int READY_WAIT = 64;

  // The fine loop starts in the first drive phase 15 or 31 after the search or the bias
  // wait; drive phase p follows ring edge p + 3.
  function automatic int aligned(input int edge_count);
    return edge_count + (18 - edge_count % 16) % 16;
  endfunction

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       dec = 1'b0;
  logic       force_code = 1'b0;
  logic [3:0] code_in = 4'd0;
  logic [4:0] trim_coarse = 5'd13;
  logic [8:0] trim_fine = 9'd0;
  logic       drv, ref_phase, chop, rst, hold, cmp_clk, ready, clk_out;
  logic [3:0] code;
  logic [4:0] coarse_lines;
  logic [8:0] fine_lines;
  logic       fine_reset;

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
  // A search reset lasts one cycle and may hold no drive edge, so it clears the tune as it rises.
  always @(posedge drv) begin
    if (rst) tune = 0.0;
    else tune = tune - 0.05 * (ring_mhz(code, tune) / null_mhz - 1.0);
  end
  always @(posedge rst) tune = 0.0;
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
      if (hold && !rst && !(cycle == 14 || cycle == 30)) fail($sformatf("hold high in cycle %0d", cycle));
      if (chop !== chop_last && cycle != 10) fail($sformatf("chop toggled in cycle %0d", cycle));
    end
    chop_last = chop;
  end

  // Check the trim lines against the ring edges since en rose
  int trim_edges = 0;
  always @(posedge clk or negedge en) begin
    if (!en) begin
      trim_edges = 0;
    end else begin
      #0.01;
      trim_edges++;
      if (fine_reset !== (trim_edges < BIAS_END))
        fail($sformatf("fine_reset wrong on edge %0d", trim_edges));
      if (fine_reset && trim_edges > 2 && fine_lines !== 9'b1_0000_0000)
        fail($sformatf("fine lines %b out of the half pattern during the bias wait", fine_lines));
      if (!fine_reset && trim_edges > BIAS_END + 32 &&
          fine_lines !== (drv ? {~trim_fine[8], trim_fine[7:0]} : ~{~trim_fine[8], trim_fine[7:0]}))
        fail($sformatf("fine lines %b do not follow drv %b for trim %0d", fine_lines, drv, $signed(trim_fine)));
      if (trim_edges > BIAS_END && coarse_lines !== trim_coarse)
        fail($sformatf("coarse lines %0d against trim %0d", coarse_lines, trim_coarse));
    end
  end

  // Count ring edges since en rose, and note the strobes, rst and ready on that count
  int edges = 0;
  int ready_edge = -1;
  int loop_edge = -1;
  int strobe_edges[$];
  logic ready_last = 1'b0;
  logic cmp_last = 1'b0;
  logic rst_last = 1'b1;
  always @(posedge clk) begin
    #0.01;
    if (en) edges++;
    if (cmp_clk && !cmp_last) strobe_edges.push_back(edges);
    if (!rst && rst_last) loop_edge = edges;
    if (ready && !ready_last && ready_edge < 0) ready_edge = edges;
    cmp_last = cmp_clk;
    rst_last = rst;
    ready_last = ready;
  end

  // Expected rst, strobe and ready on each edge of one wake-up
  bit checking = 1'b0;
  bit forced_run = 1'b0;

  function automatic logic expected_rst(input int edge_count, input bit forced);
    if (forced) return edge_count < LOOP_FORCED;
    if (edge_count < FIRST_RELEASE) return 1'b1;
    if (edge_count >= LOOP_SEARCH) return 1'b0;
    if (edge_count >= LAST_DECISION) return 1'b1;
    for (int step = 0; step < SEARCH_BITS; step++) begin
      int release_edge = FIRST_RELEASE + step * SEARCH_STEP;
      if (edge_count >= release_edge + WINDOW + 1 && edge_count < release_edge + SEARCH_STEP)
        return 1'b1;
    end
    return 1'b0;
  endfunction

  function automatic logic expected_hold(input int edge_count, input bit forced);
    int drive_phase = (edge_count - 3) % 32;
    if (expected_rst(edge_count, forced)) return 1'b1;
    if (edge_count < 3 || !(drive_phase == 14 || drive_phase == 30)) return 1'b0;
    return forced || edge_count <= BIAS_END || edge_count > LAST_DECISION + 1;
  endfunction

  function automatic logic expected_strobe(input int edge_count, input bit forced);
    if (forced) return 1'b0;
    for (int step = 0; step < SEARCH_BITS; step++)
      if (edge_count == FIRST_RELEASE + step * SEARCH_STEP + WINDOW) return 1'b1;
    return 1'b0;
  endfunction

  // Track the search code on the model's decisions, from the end of the bias wait
  // The checks run after the edge count has moved on.
  logic [3:0] search_code;
  int         search_bit;
  always @(posedge clk) begin
    #0.02;
    if (checking && en) begin
      if (rst !== expected_rst(edges, forced_run))
        fail($sformatf("rst %b at edge %0d", rst, edges));
      if (hold !== expected_hold(edges, forced_run))
        fail($sformatf("hold %b at edge %0d", hold, edges));
      if (cmp_clk !== expected_strobe(edges, forced_run))
        fail($sformatf("cmp_clk %b at edge %0d", cmp_clk, edges));
      if (ready !== (edges >= (forced_run ? LOOP_FORCED : LOOP_SEARCH) + READY_WAIT))
        fail($sformatf("ready %b at edge %0d", ready, edges));
      if (!forced_run && edges == BIAS_END) begin
        search_code = 4'b1000;
        search_bit = 3;
      end
      if (!forced_run && edges > BIAS_END && expected_strobe(edges - 1, 1'b0)) begin
        if (!dec) search_code[search_bit] = 1'b0;
        if (search_bit > 0) begin
          search_bit--;
          search_code[search_bit] = 1'b1;
        end
      end
      if (!forced_run && edges >= BIAS_END && code !== search_code)
        fail($sformatf("code %b at edge %0d, expected %b", code, edges, search_code));
    end
  end

  // Check that each search window holds its two ref edges on either side of its chop edge
  int window_start = -1;
  int windows = 0;
  int ref_edges[$];
  int chop_edges[$];
  logic ref_seen = 1'b0;
  logic chop_seen = 1'b0;
  logic rst_last_window = 1'b1;
  always @(posedge clk) begin
    #0.02;
    if (en && !rst && rst_last_window) begin
      window_start = edges;
      ref_edges.delete();
      chop_edges.delete();
      if (ref_phase !== ref_seen) fail($sformatf("ref edge on the release at edge %0d", edges));
    end else if (en && window_start >= 0 && cmp_clk) begin
      if (ref_phase !== ref_seen) fail($sformatf("ref edge on the strobe at edge %0d", edges));
      if (edges - window_start != WINDOW)
        fail($sformatf("window of %0d cycles from edge %0d", edges - window_start, window_start));
      if (ref_edges.size() != 2 || chop_edges.size() != 1)
        fail($sformatf("window from edge %0d holds %0d ref and %0d chop edges",
                       window_start, ref_edges.size(), chop_edges.size()));
      else if (!(ref_edges[0] < chop_edges[0] && chop_edges[0] < ref_edges[1]))
        fail($sformatf("window from edge %0d: ref at %0d and %0d, chop at %0d",
                       window_start, ref_edges[0], ref_edges[1], chop_edges[0]));
      windows++;
      window_start = -1;
    end else if (en && window_start >= 0) begin
      if (ref_phase !== ref_seen) ref_edges.push_back(edges);
      if (chop !== chop_seen) chop_edges.push_back(edges);
      if (rst || edges - window_start > WINDOW) window_start = -1;
    end
    ref_seen = ref_phase;
    chop_seen = chop;
    rst_last_window = rst;
  end

  // Check that clk_out follows the ring clock only while ready is held
  // Every clk_out edge must coincide with a ring clock edge of the same sense, a rising edge
  // needs ready high, and no high or low phase may be shorter than the ring's half period.
  realtime clk_out_since = 0;
  real     clk_out_half = 0.0;
  int      clk_out_rises = 0;
  always @(clk_out) begin
    if (clk_out === 1'b1) begin
      clk_out_rises++;
      if (clk !== 1'b1) fail("clk_out rose without the ring clock");
      if (ready !== 1'b1) fail("clk_out rose while ready is low");
    end else if (clk_out === 1'b0) begin
      if (clk !== 1'b0) fail("clk_out fell without the ring clock");
    end else if ($time > 0) begin
      fail($sformatf("clk_out is %b", clk_out));
    end
    if ($time > 0 && $realtime - clk_out_since < 0.99 * clk_out_half)
      fail($sformatf("clk_out phase of %.3f ns, ring half period %.3f ns",
                     $realtime - clk_out_since, clk_out_half));
    clk_out_since = $realtime;
    clk_out_half = 500.0 / ring_mhz(code, tune);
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
    loop_edge = -1;
    windows = 0;
    clk_out_rises = 0;
    strobe_edges.delete();
    window_start = -1;
    cmp_last = 1'b0;
    ready_last = 1'b0;
    en = 1'b1;
    running = 1'b1;
  endtask

  // Check one whole wake-up from the last rise of en
  task automatic check_wakeup(input bit forced, input logic [3:0] expected);
    int loop_start;
    forced_run = forced;
    checking = 1'b1;
    loop_start = forced ? LOOP_FORCED : LOOP_SEARCH;

    wait_edges(3);
    if (!rst) fail("rst low during the bias wait");
    if (ready) fail("ready high during the bias wait");

    wait_edges(loop_start + READY_WAIT / 2);
    if (code !== expected) fail($sformatf("code %0d, expected %0d", code, expected));
    if (rst) fail("rst still high after the search");
    if (loop_edge != loop_start) fail($sformatf("fine loop from edge %0d, expected %0d", loop_edge, loop_start));
    if (clk_out_rises != 0) fail("clk_out ran before ready");
    if (forced) begin
      if (strobe_edges.size() != 0) fail("comparator strobed during a warm start");
    end else begin
      if (strobe_edges.size() != SEARCH_BITS)
        fail($sformatf("%0d comparator strobes, expected %0d", strobe_edges.size(), SEARCH_BITS));
      if (windows != SEARCH_BITS) fail($sformatf("%0d search windows checked, expected %0d", windows, SEARCH_BITS));
      foreach (strobe_edges[i])
        if (strobe_edges[i] != FIRST_RELEASE + WINDOW + SEARCH_STEP * i)
          fail($sformatf("strobe %0d at edge %0d, expected %0d", i, strobe_edges[i],
                         FIRST_RELEASE + WINDOW + SEARCH_STEP * i));
    end

    wait_edges(loop_start + 3 * READY_WAIT);
    if (!ready) fail("ready low after the settling count");
    if (ready_edge != loop_start + READY_WAIT)
      fail($sformatf("ready at edge %0d, expected %0d", ready_edge, loop_start + READY_WAIT));
    if (clk_out_rises != edges - ready_edge)
      fail($sformatf("clk_out rose %0d times in the %0d edges after ready", clk_out_rises, edges - ready_edge));
    if (code !== expected) fail($sformatf("code %0d in lock, expected %0d", code, expected));
    if (!forced && strobe_edges.size() != SEARCH_BITS) fail("comparator strobed after the search");
    if (forced && strobe_edges.size() != 0) fail("comparator strobed after a warm start");
    checking = 1'b0;
  endtask

  task automatic wake(input real target, input bit forced, input logic [3:0] forced_value);
    enable(target, forced, forced_value);
    check_wakeup(forced, forced ? forced_value : expected_code(target));
  endtask

  task automatic sleep;
    en = 1'b0;
    running = 1'b0;
    #1000;
    if (rst !== 1'b1 || ready !== 1'b0 || drv !== 1'b0 || cmp_clk !== 1'b0 || clk_out !== 1'b0)
      fail("outputs not cleared while en is low");
  endtask

  // Drop en for a number of ring cycles at an edge count, then check the whole wake-up that follows
  // The ring model stops at its next natural edge, so a clk_out pulse in progress runs out whole.
  task automatic pulse_en(input int at_edge, input real late, input int cycles, input bit ring_stops, input real target);
    real period_ns;
    enable(target, 1'b0, 4'd0);
    wait_edges(at_edge);
    period_ns = 1000.0 / ring_mhz(code, tune);
    #(period_ns * late);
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

        // Step the trim words through their ends and mid-range with the searches
        trim_coarse = 5'(c * 2 + i);
        trim_fine = 9'((c * 2 + i) * 37 + 256);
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
    repeat (100) @(posedge clk);
    sleep();
    wake(15.0, 1'b0, 4'd0);
    sleep();

    // Short en pulses during the search, the settling count and the lock, with the ring
    // stopped or running, and en dropped in the high or the low phase of the ring clock
    foreach (pulse_cycles[i]) begin
      for (int stops = 0; stops < 2; stops++) begin
        $display("rcf_ctrl_tb: en low for %0d ring cycles during the search, ring %s",
                 pulse_cycles[i], stops ? "stopped" : "running");
        pulse_en(100, 0.0, pulse_cycles[i], stops != 0, 17.3);
        $display("rcf_ctrl_tb: en low for %0d ring cycles during the settling count, ring %s",
                 pulse_cycles[i], stops ? "stopped" : "running");
        pulse_en(200, 0.0, pulse_cycles[i], stops != 0, 13.9);
        foreach (pulse_phases[j]) begin
          $display("rcf_ctrl_tb: en low for %0d ring cycles in lock, %.2f cycles after an edge, ring %s",
                   pulse_cycles[i], pulse_phases[j], stops ? "stopped" : "running");
          pulse_en(300, pulse_phases[j], pulse_cycles[i], stops != 0, 15.6);
        end
      end
    end

    // force is sampled in the last cycle of the bias wait, and a forced code follows code_in until then.
    // Later changes must leave the search, the code, the settling count and the lock as they are.
    $display("rcf_ctrl_tb: force raised and code_in changed during the bias wait");
    enable(16.0, 1'b0, 4'd0);
    fork
      check_wakeup(1'b1, 4'd9);
      begin
        wait_edges(8);
        force_code = 1'b1;
        code_in = 4'd5;
        wait_edges(15);
        code_in = 4'd9;
      end
    join
    sleep();

    $display("rcf_ctrl_tb: force dropped during the bias wait");
    enable(19.0, 1'b1, 4'd3);
    fork
      check_wakeup(1'b0, expected_code(19.0));
      begin
        wait_edges(12);
        force_code = 1'b0;
      end
    join
    sleep();

    $display("rcf_ctrl_tb: force raised and code_in changed during the search");
    enable(15.1, 1'b0, 4'd0);
    fork
      check_wakeup(1'b0, expected_code(15.1));
      begin
        wait_edges(60);
        force_code = 1'b1;
        code_in = ~expected_code(15.1);
        wait_edges(120);
        code_in = 4'd0;
        wait_edges(160);
        force_code = 1'b0;
      end
    join
    sleep();

    $display("rcf_ctrl_tb: force and code_in changed during the settling count and in lock");
    enable(12.5, 1'b0, 4'd0);
    fork
      check_wakeup(1'b0, expected_code(12.5));
      begin
        wait_edges(190);
        force_code = 1'b1;
        code_in = 4'd1;
        wait_edges(220);
        force_code = 1'b0;
        wait_edges(300);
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
        wait_edges(40);
        force_code = 1'b0;
        code_in = 4'd2;
        wait_edges(150);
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
  real pulse_phases[] = '{0.0, 0.6};

endmodule
