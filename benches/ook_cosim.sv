// ----------------------------------------------------------------------------------------------
// ook_cosim.sv: ook_seq on one input and one output vector
// ----------------------------------------------------------------------------------------------
`timescale 1ns/1ps

// ngspice's d_cosim maps each vector most significant bit first: the bench's node lists are
// [CLK PD DATA RAMP1 RAMP0] and [SEG15 .. SEG0 PDG BLEED].
module ook_cosim (
  input  logic [4:0]  pins_in,
  output logic [17:0] pins_out
);

  ook_seq sequencer (
    .CLK   (pins_in[4]),
    .PD    (pins_in[3]),
    .DATA  (pins_in[2]),
    .RAMP  (pins_in[1:0]),
    .SEG   (pins_out[17:2]),
    .PDG   (pins_out[1]),
    .BLEED (pins_out[0])
  );

endmodule
