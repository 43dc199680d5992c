// Reset test of rdo_logic: no output may be X or Z in reset or after its release
`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start;
  logic [3:0]  nint;
  logic        test_en;
  logic [1:0]  inj;
  logic        bist_start;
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

  rdo_logic dut (.*);

  always #250 clk = ~clk;

  wire [33:0] outputs = {rst_en, int_en, dec_en, pol, tx_en, inj_rx, inj_rxd, tsel, code, code1,
                         code2, valid, busy, err, bist_done, bist_fail};

  logic [33:0] unknown = '0;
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
    {start, nint, test_en, inj, bist_start, qh, ql} = '0;
    #100 rst_n = 1'b0;
    sample_for(3);
    @(posedge clk) #100 rst_n = 1'b1;
    sample_for(4);

    // Inputs left unknown, reset held
    #100 rst_n = 1'b0;
    {start, nint, test_en, inj, bist_start, qh, ql} = 'x;
    sample_for(4);

    if (samples == 0) $fatal(1, "reset test took no samples");
    for (int i = $bits(outputs) - 1; i >= 0; i--)
      if (unknown[i]) $display("unknown output bit %0d (counted from bist_fail)", i);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
