// Reset test of rdo_logic: no output may be X or Z in reset, in power-down or after either's release
`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        run_clock = 1'b1;
  logic        rst_n = 1'b1;
  logic        start;
  logic [3:0]  nint;
  logic        test_en;
  logic [1:0]  inj;
  logic        bist_start;
  logic        pd;
  logic        qh;
  logic        ql;
  logic        rst_en;
  logic        int_en;
  logic        dec_en;
  logic        pol;
  logic        tx_en;
  logic        inj_rx;
  logic        inj_rxd;
  logic [15:0] tsel;
  logic [1:0]  code;
  logic [1:0]  code1;
  logic [1:0]  code2;
  logic        valid;
  logic        busy;
  logic        err;
  logic        bist_done;
  logic        bist_fail;
  logic        ready;

  rdo_logic dut (.*);

  always #250 if (run_clock) clk = ~clk;

  wire [34:0] outputs = {rst_en, int_en, dec_en, pol, tx_en, inj_rx, inj_rxd, tsel, code, code1,
                         code2, valid, busy, err, bist_done, bist_fail, ready};

  logic [34:0] unknown = '0;
  int          samples = 0;

  task automatic sample_for(input int clocks);
    repeat (4 * clocks) begin
      #125;
      for (int i = 0; i < $bits(outputs); i++)
        if ($isunknown(outputs[i])) unknown[i] = 1'b1;
      samples++;
    end
  endtask

  initial begin
    // Known inputs: reset, then released
    {start, nint, test_en, inj, bist_start, pd, qh, ql} = '0;
    #100 rst_n = 1'b0;
    sample_for(3);
    @(posedge clk) #100 rst_n = 1'b1;
    sample_for(4);

    // Power-down, then the other inputs left unknown in it, and the clock stopped
    @(posedge clk) #100 pd = 1'b1;
    sample_for(3);
    {start, nint, test_en, inj, bist_start, qh, ql} = 'x;
    sample_for(3);
    @(negedge clk) run_clock = 1'b0;
    sample_for(4);
    run_clock = 1'b1;
    sample_for(2);

    // Released, through the wake count
    {start, nint, test_en, inj, bist_start, qh, ql} = '0;
    @(posedge clk) #100 pd = 1'b0;
    sample_for(25);

    // Power-down in reset with unknown inputs, released in reset, then reset released
    #100 rst_n = 1'b0;
    pd = 1'b1;
    {start, nint, test_en, inj, bist_start, qh, ql} = 'x;
    sample_for(3);
    {start, nint, test_en, inj, bist_start, qh, ql} = '0;
    @(posedge clk) #100 pd = 1'b0;
    sample_for(3);
    @(posedge clk) #100 rst_n = 1'b1;
    sample_for(4);

    // Inputs but pd left unknown, reset held
    #100 rst_n = 1'b0;
    {start, nint, test_en, inj, bist_start, qh, ql} = 'x;
    sample_for(4);

    if (samples == 0) $fatal(1, "reset test took no samples");
    for (int i = $bits(outputs) - 1; i >= 0; i--)
      if (unknown[i]) $display("unknown output bit %0d (counted from ready)", i);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
