// Written by ixbank verilog ix_lat_x1. Do not edit.
// Model of ix_lat_x1 from its Liberty cell, timed at the first input slew and the load nearest 0.01 pF.
`timescale 1ns/1ps
`celldefine
module ix_lat_x1 (D, WE, RE, Z);
  input D;
  input WE;
  input RE;
  output Z;

  // LATCH
  reg IQ;
  wire IQN;
  assign IQN = ~IQ;
  always @*
    if (WE) IQ = D;

  // OUTPUTS
  bufif0 (Z, IQ, ~RE);

  specify
    (D => Z) = (0.10761188557935941, 0.09845331713324199);
    (posedge WE => (Z : D)) = (0.12972688262556734, 0.10891486376205797);
    (RE => Z) = (0.041468415479607106, 0.021756482318801052, 0.005549103442832797, 0.041468415479607106, 0.03139334868051826, 0.021756482318801052);
    $setuphold(negedge WE, posedge D, 0.0186328125, -0.017632812499999997);
    $setuphold(negedge WE, negedge D, 0.03416015625, -0.03316015625);
    $width(posedge WE, 0.04330468750000001);
  endspecify
endmodule
`endcelldefine
