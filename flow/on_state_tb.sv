// ------------------------------------------------------------------
// on_state_tb.sv: routed ook_seq held on, for its activity
// ------------------------------------------------------------------
`timescale 1ns/1ps

module on_state_tb;

  localparam real CLOCK_NS = 15.625;

  logic        CLK  = 1'b0;
  logic        PD   = 1'b1;
  logic        DATA = 1'b1;
  logic [1:0]  RAMP = 2'd0;
  logic [15:0] SEG;
  logic        PDG, BLEED;

  ook_seq dut (.CLK(CLK), .PD(PD), .DATA(DATA), .RAMP(RAMP), .SEG(SEG), .PDG(PDG), .BLEED(BLEED));

  always begin
    #7.812 CLK = 1'b1;
    #7.813 CLK = 1'b0;
  end

  // on from about 40 clocks after the release; 64 clocks recorded from 72
  initial begin
    #(11.5 * CLOCK_NS) PD = 1'b0;
    #(60 * CLOCK_NS);
    if (SEG !== 16'hffff || PDG !== 1'b0) begin
      $display("ERROR: not in the on state (SEG %h, PDG %b)", SEG, PDG);
      $fatal(1);
    end
    $dumpfile("on_state.vcd");
    $dumpvars(0, on_state_tb.dut);
    #(64 * CLOCK_NS);
    $finish;
  end

endmodule
