// Written by ixbank verilog ix_rdmux4_x1. Do not edit.
// Model of ix_rdmux4_x1 from its Liberty cell, timed at the first input slew and the load nearest 0.0049 pF.
`timescale 1ns/1ps
`celldefine
module ix_rdmux4_x1 (D0, D1, D2, D3, S0, S1, S2, S3, Y);
  input D0;
  input D1;
  input D2;
  input D3;
  input S0;
  input S1;
  input S2;
  input S3;
  output Y;

  // OUTPUTS
  assign Y = (((D0 & S0) | (D1 & S1)) | (D2 & S2)) | (D3 & S3);

  specify
    (D0 => Y) = (0.08858111241184556, 0.09809678316799396);
    (D1 => Y) = (0.07381774034907991, 0.08491888010872432);
    (D2 => Y) = (0.0989964408514889, 0.11140464427813515);
    (D3 => Y) = (0.08422087494953558, 0.0986148162719414);
    (S0 => Y) = (0.08479361188504751, 0.09101045089754689);
    (S1 => Y) = (0.06939045623237701, 0.07704960976713285);
    (S2 => Y) = (0.09524139370759879, 0.10420404942761555);
    (S3 => Y) = (0.07963663930901202, 0.09037261146604614);
  endspecify
endmodule
`endcelldefine
