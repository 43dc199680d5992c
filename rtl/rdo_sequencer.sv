// Read sequencer of the readout channel. A start edge runs a double read: each read is one
// reset clock, nint integration clocks and one decision clock, and the second read reverses
// the TX polarity. The decision table turns the two raw comparator codes into ridge-first (10),
// valley-first (01) or equal (00), and flags a raw 11 as an error.
`timescale 1ns / 1ps

module rdo_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  nint,
    input  logic        test_en,
    input  logic [1:0]  inj,
    input  logic        qh,
    input  logic        ql,
    output logic        rst_en,
    output logic        int_en,
    output logic        dec_en,
    output logic        pol,
    output logic        tx_en,
    output logic        inj_rx,
    output logic        inj_rxd,
    output logic [15:0] tsel,
    output logic [1:0]  code,
    output logic [1:0]  code1,
    output logic [1:0]  code2,
    output logic        valid,
    output logic        busy,
    output logic        err,
    output logic        rst_sync_n
);

  typedef enum logic [1:0] {IDLE, RESET, INTEGRATE, DECIDE} state_t;

  state_t     state;
  logic       second;
  logic [4:0] count;
  logic [4:0] count_last;
  logic [3:0] nint_q;
  logic       test_q;
  logic [1:0] inj_q;

  // Reset: asynchronous assertion, release synchronised to the falling edge
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n    = reset_sync[1];
  assign rst_sync_n = reset_n;

  // Start: one rising-edge flop, then the edge is taken on the falling edge.
  // The detector resets to "seen high" so that a start held through reset starts nothing.
  logic start_r;
  logic start_seen;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) start_r <= 1'b1;
    else          start_r <= start;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) start_seen <= 1'b1;
    else          start_seen <= start_r;

  wire start_edge = start_r & ~start_seen;

  // nint = 0 reads as 16
  assign count_last = (nint_q == 4'd0) ? 5'd16 : {1'b0, nint_q};

  state_t state_next;

  always_comb begin
    state_next = state;
    case (state)
      IDLE:      if (start_edge) state_next = RESET;
      RESET:     state_next = INTEGRATE;
      INTEGRATE: if (count == count_last) state_next = DECIDE;
      DECIDE:    if (second) state_next = IDLE;
                 else        state_next = RESET;
      default:   state_next = IDLE;
    endcase
  end

  // State register on the falling edge, so the enables are steady through phi2
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state  <= IDLE;
      second <= 1'b0;
      count  <= 5'd0;
      nint_q <= 4'd8;
      test_q <= 1'b0;
      inj_q  <= 2'b00;
      code1  <= 2'b00;
      code2  <= 2'b00;
      code   <= 2'b00;
      valid  <= 1'b0;
      err    <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start_edge) begin
            nint_q <= nint;
            test_q <= test_en;
            inj_q  <= inj;
            second <= 1'b0;
            valid  <= 1'b0;
            err    <= 1'b0;
          end
        end
        RESET: count <= 5'd1;
        INTEGRATE: if (count != count_last) count <= count + 5'd1;
        DECIDE: begin
          if (!second) begin
            code1  <= {qh, ql};
            second <= 1'b1;
          end else begin
            code2 <= {qh, ql};
            code  <= decide(code1, {qh, ql});
            err   <= (code1 == 2'b11) || ({qh, ql} == 2'b11);
            valid <= 1'b1;
          end
        end
        default: ;
      endcase
      state <= state_next;
    end
  end

  function automatic logic [1:0] decide(input logic [1:0] read1, input logic [1:0] read2);
    if (read1 == 2'b10 && read2 == 2'b01)      decide = 2'b10;
    else if (read1 == 2'b01 && read2 == 2'b10) decide = 2'b01;
    else                                        decide = 2'b00;
  endfunction

  // Enables come straight from flops, so the switch drivers never see a decoding glitch
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      rst_en <= 1'b1;
      int_en <= 1'b0;
      dec_en <= 1'b0;
    end else begin
      rst_en <= (state_next == RESET) || (state_next == IDLE);
      int_en <= (state_next == INTEGRATE);
      dec_en <= (state_next == DECIDE);
    end
  end

  assign busy    = (state != IDLE);
  assign pol     = second;
  assign tx_en   = 1'b1;
  assign inj_rx  = test_q & inj_q[0];
  assign inj_rxd = test_q & inj_q[1];

  // Threshold tap select: one-hot on the registered count, tsel[15] for N = 16
  always_comb begin
    tsel = 16'd0;
    tsel[count_last - 5'd1] = 1'b1;
  end

endmodule
