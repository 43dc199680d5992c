// Channel logic: the read sequencer and the production self-test, for d_cosim and the flow
`timescale 1ns / 1ps

module rdo_logic #(
    parameter int WAKE_CLOCKS = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  nint,
    input  logic        test_en,
    input  logic [1:0]  inj,
    input  logic        bist_start,
    input  logic        pd,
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
    output logic        bist_done,
    output logic        bist_fail,
    output logic        ready
);

  logic       reset_n;
  logic       run_n;
  logic       seq_start;
  logic [3:0] seq_nint;
  logic       seq_test_en;
  logic [1:0] seq_inj;
  logic       seq_busy;
  logic       selftest_busy;

  rdo_sequencer #(.WAKE_CLOCKS(WAKE_CLOCKS)) sequencer (
      .clk,
      .rst_n,
      .pd,
      .start     (seq_start),
      .nint      (seq_nint),
      .test_en   (seq_test_en),
      .inj       (seq_inj),
      .qh,
      .ql,
      .rst_en,
      .int_en,
      .dec_en,
      .pol,
      .tx_en,
      .inj_rx,
      .inj_rxd,
      .tsel,
      .code,
      .code1,
      .code2,
      .valid,
      .busy      (seq_busy),
      .err,
      .ready,
      .rst_sync_n(reset_n),
      .run_sync_n(run_n)
  );

  rdo_selftest selftest (
      .clk,
      .rst_n      (reset_n),
      .run_n,
      .ready,
      .bist_start,
      .start,
      .nint,
      .test_en,
      .inj,
      .seq_start,
      .seq_nint,
      .seq_test_en,
      .seq_inj,
      .seq_busy,
      .seq_code   (code),
      .seq_err    (err),
      .busy       (selftest_busy),
      .bist_done,
      .bist_fail
  );

  // A self-test counts as busy from its start to bist_done, between its reads too
  assign busy = seq_busy | selftest_busy;

endmodule
