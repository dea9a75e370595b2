// Ribclock controller
`timescale 1ns/1ps

module rcf_ctrl #(
  parameter int unsigned BIAS_WAIT = 24,
  parameter int unsigned READY_WAIT = 64
) (
  input  logic       clk,
  input  logic       en,
  input  logic       dec,
  input  logic       force_code,
  input  logic [3:0] code_in,
  input  logic [4:0] trim_coarse,
  input  logic [8:0] trim_fine,
  output logic       drv,
  output logic       ref_phase,
  output logic       chop,
  output logic       rst,
  output logic       hold,
  output logic       cmp_clk,
  output logic [3:0] code,
  output logic       ready,
  output logic       clk_out,
  output logic [4:0] coarse_lines,
  output logic [8:0] fine_lines,
  output logic       fine_reset
);

  // Release en on the ring clock
  // The ring stops while en is low, so en clears every flip-flop directly
  // and only its rising edge is synchronised.
  logic [1:0] en_sync;
  always_ff @(posedge clk or negedge en) begin
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};
  end
  logic run_n;
  assign run_n = en_sync[1];

  // Count ring cycles of one chopping period
  logic [5:0] phase;
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) phase <= '1;
    else        phase <= phase + 6'd1;
  end

  // Decode the next cycle's drive phases
  logic [5:0] phase_next;
  logic [4:0] drive_next;
  assign phase_next = phase + 6'd1;
  assign drive_next = phase_next[4:0];

  // Launch drv, ref, chop and the hold phases from one bank of flip-flops
  logic searching;
  logic hold_phase;
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      drv     <= 1'b0;
      ref_phase <= 1'b0;
      chop    <= 1'b0;
      hold_phase <= 1'b0;
    end else begin
      drv     <= drive_next < 5'd16;
      ref_phase <= drive_next >= 5'd4 && drive_next < 5'd20;
      chop    <= phase_next >= 6'd10 && phase_next < 6'd42;
      hold_phase <= (drive_next == 5'd14 || drive_next == 5'd30) && !searching;
    end
  end

  // Track the shorted integrator outputs whenever rst is high
  // The held tune is then zero, at the outputs' settled common mode, wherever the
  // integrator is released, and the search windows see the trial code alone, because
  // the hold does not sample between its resets.
  assign hold = hold_phase | rst;

  // Drive the fine trim plates at the drive edges only
  // Each line follows drv where its offset-binary bit is set and its complement where it
  // is clear, so every unit toggles at every code. During the bias wait the lines rest in
  // the half pattern while the array's top nodes are reset.
  localparam logic [8:0] HALF_PATTERN = 9'b1_0000_0000;
  logic [8:0] fine_offset;
  logic       fine_edge;
  logic       fine_clk;
  assign fine_offset = {~trim_fine[8], trim_fine[7:0]};
  assign fine_edge = drive_next == 5'd0 || drive_next == 5'd16;

  rcf_clock_gate u_fine_gate (
    .clk    (clk),
    .enable (fine_edge),
    .gclk   (fine_clk)
  );

  always_ff @(posedge fine_clk or negedge run_n) begin
    if (!run_n)          fine_lines <= HALF_PATTERN;
    else if (fine_reset) fine_lines <= HALF_PATTERN;
    else if (drive_next < 5'd16) fine_lines <= fine_offset;
    else                 fine_lines <= ~fine_offset;
  end

  // Gate the sequencer clock once ready
  logic seq_enable;
  logic seq_clk;
  rcf_clock_gate u_gate (
    .clk    (clk),
    .enable (seq_enable),
    .gclk   (seq_clk)
  );

  // Pass the ring clock out once ready
  rcf_clock_gate u_out_gate (
    .clk    (clk),
    .enable (ready),
    .gclk   (clk_out)
  );

  // Sequence the wake-up
  typedef enum logic [2:0] {
    WAIT_BIAS,
    SEARCH,
    ALIGN,
    SETTLE,
    LOCKED
  } state_t;

  // Keep one count width for every wait, so that a netlist built with short waits has the
  // same flip-flops as the real one
  localparam int unsigned COUNT_BITS = 7;
  if (BIAS_WAIT < 1 || BIAS_WAIT > 2 ** COUNT_BITS ||
      READY_WAIT < 1 || READY_WAIT > 2 ** COUNT_BITS) begin : g_wait_range
    $error("BIAS_WAIT and READY_WAIT must lie between 1 and 128");
  end

  // Search step cycles, counted from the strobe
  localparam logic [5:0] STROBE = 6'd0;
  localparam logic [5:0] DECIDE = 6'd1;
  localparam logic [5:0] RELEASE = 6'd2;
  localparam logic [5:0] STEP_END = 6'd33;

  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic [1:0]            bit_index;
  logic [5:0]            step_count;
  logic [5:0]            step_next;
  logic                  done;

  assign seq_enable = state != LOCKED;
  assign searching = state == SEARCH;
  assign step_next = step_count == STEP_END ? STROBE : step_count + 6'd1;

  always_ff @(posedge seq_clk or negedge run_n) begin
    if (!run_n) begin
      state      <= WAIT_BIAS;
      count      <= '0;
      bit_index  <= 2'd3;
      step_count <= '0;
      done       <= 1'b0;
      code       <= 4'b0000;
      rst        <= 1'b1;
      cmp_clk    <= 1'b0;
      ready      <= 1'b0;
      coarse_lines <= '0;
      fine_reset <= 1'b1;
    end else begin
      case (state)

        // Hold the integrator while the bias starts
        // The wait sets where the search windows fall in the drive period. With 24 cycles
        // every window holds its two reference edges on either side of its one chop edge,
        // so the chopped offset charge of the two cancels, and rst is released 9 to 15
        // cycles after a drive edge, where little filter current crosses the reset switches.
        WAIT_BIAS: begin
          count <= count + 1'b1;
          coarse_lines <= trim_coarse;
          if (force_code) code <= code_in;
          if (count == COUNT_BITS'(BIAS_WAIT - 1)) begin
            count <= '0;
            fine_reset <= 1'b0;
            if (force_code) begin
              state <= ALIGN;
            end else begin
              code       <= 4'b1000;
              bit_index  <= 2'd3;
              step_count <= STROBE;
              state      <= SEARCH;
            end
          end
        end

        // Try one bit per 34-cycle step, most significant first
        // The integrator runs one drive period from its release to the strobe, and the
        // decision is taken one cycle after the strobe together with the next reset, so
        // the reset never reaches the comparator mid-decision. The first step starts from
        // the bias wait, which has no strobe to decide on.
        SEARCH: begin
          step_count <= step_next;
          cmp_clk    <= step_next == STROBE;
          if (step_next == DECIDE) begin
            rst <= 1'b1;
            if (cmp_clk) begin
              if (!dec) code[bit_index] <= 1'b0;
              if (bit_index == 2'd0) begin
                done <= 1'b1;
              end else begin
                code[bit_index - 2'd1] <= 1'b1;
                bit_index              <= bit_index - 2'd1;
              end
            end
          end
          if (step_next == RELEASE) begin
            if (done) state <= ALIGN;
            else      rst <= 1'b0;
          end
        end

        // Release the fine loop one cycle before a drive edge
        // The hold then samples the integrator where its ripple is back near its start
        // value, and little filter current crosses the reset switches as they open.
        ALIGN: begin
          if (phase[3:0] == 4'd14) begin
            rst   <= 1'b0;
            count <= '0;
            state <= SETTLE;
          end
        end

        // Let the fine loop lock before flagging ready
        SETTLE: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(READY_WAIT - 1)) begin
            ready <= 1'b1;
            state <= LOCKED;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
