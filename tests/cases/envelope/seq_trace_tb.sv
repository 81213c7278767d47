// ------------------------------------------------------------------
// seq_trace_tb.sv: ook_seq's code, PDG and BLEED clock by clock
// ------------------------------------------------------------------
`timescale 1ns/1ps

module seq_trace_tb;

  logic        CLK = 1'b0;
  logic        PD = 1'b0;
  logic        DATA = 1'b0;
  logic [1:0]  RAMP;
  logic [15:0] SEG;
  logic        PDG, BLEED;

  ook_seq dut (.CLK(CLK), .PD(PD), .DATA(DATA), .RAMP(RAMP), .SEG(SEG), .PDG(PDG), .BLEED(BLEED));

  always #7.8125 CLK = ~CLK;

  int ramp, file, bit_value, clock;
  string path;

  function automatic int code_of(input logic [15:0] seg);
    code_of = 0;
    for (int k = 0; k < 16; k++)
      code_of += seg[k];
  endfunction

  // DATA changes at the falling edges, so each rising edge samples the bit before it. The trace
  // starts at the first clock of the hold-off, which samples the first bit (0).
  initial begin
    if (!$value$plusargs("RAMP=%d", ramp) || !$value$plusargs("DATA=%s", path)) begin
      $display("ERROR: give +RAMP=N and +DATA=FILE");
      $fatal(1);
    end
    RAMP = ramp[1:0];
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR: cannot open %s", path);
      $fatal(1);
    end

    // PD rises after time 0, so that the asynchronous clears see an edge
    #1 PD = 1'b1;
    repeat (3) @(negedge CLK);
    PD = 1'b0;
    while (BLEED !== 1'b1) begin
      @(negedge CLK);
      if (clock++ > 20) begin
        $display("ERROR: no hold-off after PD");
        $fatal(1);
      end
    end

    clock = 0;
    void'($fscanf(file, "%d", bit_value));
    while ($fscanf(file, "%d", bit_value) == 1) begin
      $display("%0d %0d %0d %0d", clock, code_of(SEG), PDG, BLEED);
      DATA = bit_value[0];
      @(negedge CLK);
      clock++;
    end
    $display("%0d %0d %0d %0d", clock, code_of(SEG), PDG, BLEED);
    $display("end of trace");
    $finish;
  end

endmodule
