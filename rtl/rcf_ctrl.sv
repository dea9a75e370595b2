// Ribclock controller
`timescale 1ns/1ps

module rcf_ctrl #(
  parameter int unsigned BIAS_WAIT = 96,
  parameter int unsigned READY_WAIT = 1024
) (
  input  logic       clk,
  input  logic       en,
  input  logic       dec,
  input  logic       force_code,
  input  logic [3:0] code_in,
  output logic       drv,
  output logic       ref_phase,
  output logic       chop,
  output logic       rst,
  output logic       hold,
  output logic       cmp_clk,
  output logic [3:0] code,
  output logic       ready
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

  // Launch drv, ref, chop and hold from one bank of flip-flops
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      drv     <= 1'b0;
      ref_phase <= 1'b0;
      chop    <= 1'b0;
      hold    <= 1'b0;
    end else begin
      drv     <= drive_next < 5'd16;
      ref_phase <= drive_next >= 5'd4 && drive_next < 5'd20;
      chop    <= phase_next >= 6'd10 && phase_next < 6'd42;
      hold    <= drive_next == 5'd14 || drive_next == 5'd30;
    end
  end

  // Gate the sequencer clock once ready
  logic seq_enable;
  logic seq_clk;
  rcf_clock_gate u_gate (
    .clk    (clk),
    .enable (seq_enable),
    .gclk   (seq_clk)
  );

  // Sequence the wake-up
  typedef enum logic [1:0] {
    WAIT_BIAS,
    SEARCH,
    SETTLE,
    LOCKED
  } state_t;

  state_t      state;
  logic [10:0] count;
  logic [1:0]  bit_index;
  logic [6:0]  step_count;
  logic        done;

  assign seq_enable = state != LOCKED;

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
    end else begin
      case (state)

        // Hold the integrator while the bias starts
        WAIT_BIAS: begin
          count <= count + 11'd1;
          if (force_code) code <= code_in;
          if (count == 11'(BIAS_WAIT - 1)) begin
            count <= '0;
            if (force_code) begin
              rst   <= 1'b0;
              state <= SETTLE;
            end else begin
              code       <= 4'b1000;
              bit_index  <= 2'd3;
              step_count <= '0;
              state      <= SEARCH;
            end
          end
        end

        // Try one bit per 96-cycle step, most significant first
        // The comparator is strobed on the drive edge that ends the
        // integration, and its decision is taken one cycle later together
        // with the next reset, so the reset never reaches it mid-decision.
        // A last reset period follows the final bit, so the fine loop
        // starts from zero tune on a drive edge.
        SEARCH: begin
          step_count <= step_count + 7'd1;
          if (step_count == 7'd31) begin
            rst <= 1'b0;
            if (done) state <= SETTLE;
          end
          if (step_count == 7'd95) cmp_clk <= 1'b1;
          if (step_count == 7'd96) begin
            cmp_clk    <= 1'b0;
            rst        <= 1'b1;
            step_count <= 7'd1;
            if (!dec) code[bit_index] <= 1'b0;
            if (bit_index == 2'd0) begin
              done <= 1'b1;
            end else begin
              code[bit_index - 2'd1] <= 1'b1;
              bit_index              <= bit_index - 2'd1;
            end
          end
        end

        // Let the fine loop lock before flagging ready
        SETTLE: begin
          count <= count + 11'd1;
          if (count == 11'(READY_WAIT - 1)) begin
            ready <= 1'b1;
            state <= LOCKED;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
