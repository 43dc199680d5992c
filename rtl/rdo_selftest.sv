// Production self-test of the readout channel. A bist_start edge hands the sequencer's start,
// nint, test_en and inj pins to this block, which runs one double read in test mode at N = 8 for
// each injection code 00, 01, 10 and 11, and sets bist_fail unless every read gives its code
// (equal, ridge-first, valley-first, equal) with no err. A bist_start edge during a read or a
// self-test is dropped, and so is every start during a self-test. bist_done and bist_fail hold
// until the next self-test or reset. Power-down (run_n low) ends a self-test without a verdict.
`timescale 1ns / 1ps

module rdo_selftest (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run_n,
    input  logic       ready,
    input  logic       bist_start,
    input  logic       start,
    input  logic [3:0] nint,
    input  logic       test_en,
    input  logic [1:0] inj,
    output logic       seq_start,
    output logic [3:0] seq_nint,
    output logic       seq_test_en,
    output logic [1:0] seq_inj,
    input  logic       seq_busy,
    input  logic [1:0] seq_code,
    input  logic       seq_err,
    output logic       busy,
    output logic       bist_done,
    output logic       bist_fail
);

  typedef enum logic [1:0] {IDLE, SETUP, FIRE, WAIT} state_t;

  state_t     state;
  logic [1:0] pattern;
  logic       fail;

  // bist_start edge, detected as the sequencer detects start
  logic bist_r;
  logic bist_seen;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) bist_r <= 1'b1;
    else        bist_r <= bist_start | ~ready;

  always_ff @(negedge clk or negedge run_n)
    if (!run_n) bist_seen <= 1'b1;
    else        bist_seen <= bist_r;

  wire bist_edge = bist_r & ~bist_seen;

  // Expected codes
  function automatic logic [1:0] expected(input logic [1:0] injection);
    case (injection)
      2'b01:   expected = 2'b10;
      2'b10:   expected = 2'b01;
      default: expected = 2'b00;
    endcase
  endfunction

  wire wrong = (seq_code != expected(pattern)) || seq_err;

  // Sequence, on the falling edge like the sequencer's state.
  // SETUP holds the sequencer's start low for one clock, so that FIRE is an edge even when the
  // outside start was high. A read that started on the same edge as bist_start shows up as busy
  // in SETUP, and then the read keeps the channel and the self-test is dropped.
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      state   <= IDLE;
      pattern <= 2'b00;
      fail    <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (bist_edge && !seq_busy) state <= SETUP;
        SETUP:
          if (seq_busy) begin
            state <= IDLE;
          end else begin
            state   <= FIRE;
            pattern <= 2'b00;
            fail    <= 1'b0;
          end
        FIRE:
          state <= WAIT;
        WAIT:
          if (!seq_busy) begin
            if (pattern == 2'b11) begin
              state <= IDLE;
            end else begin
              state   <= FIRE;
              pattern <= pattern + 2'b01;
              fail    <= fail | wrong;
            end
          end
        default:
          state <= IDLE;
      endcase
    end
  end

  // Verdict: cleared as a self-test takes the channel, and kept through power-down
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bist_done <= 1'b0;
      bist_fail <= 1'b0;
    end else if (state == IDLE && bist_edge && !seq_busy) begin
      bist_done <= 1'b0;
      bist_fail <= 1'b0;
    end else if (state == WAIT && !seq_busy && pattern == 2'b11) begin
      bist_done <= 1'b1;
      bist_fail <= fail | wrong;
    end
  end

  assign busy = (state != IDLE);

  // Outside start, once handed back, passes only after it has been seen low, so that a start
  // held through the self-test does not read as a new edge at the sequencer.
  logic start_armed;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n)             start_armed <= 1'b1;
    else if (state != IDLE) start_armed <= 1'b0;
    else if (!start)        start_armed <= 1'b1;

  // Pins to the sequencer
  always_comb begin
    if (state == IDLE) begin
      seq_start   = start & start_armed;
      seq_nint    = nint;
      seq_test_en = test_en;
      seq_inj     = inj;
    end else begin
      seq_start   = (state == FIRE);
      seq_nint    = 4'd8;
      seq_test_en = 1'b1;
      seq_inj     = pattern;
    end
  end

endmodule
