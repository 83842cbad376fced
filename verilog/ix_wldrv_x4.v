// Written by ixbank verilog ix_wldrv_x4. Do not edit.
// Model of ix_wldrv_x4 from its Liberty cell, timed at the first input slew and the load nearest 0.0543 pF.
`timescale 1ns/1ps
`celldefine
module ix_wldrv_x4 (A, EN, WL, WL_N);
  input A;
  input EN;
  output WL;
  output WL_N;

  // OUTPUTS
  assign WL = A & EN;
  assign WL_N = ~(A & EN);

  specify
    (A => WL) = (0.15541936465860215, 0.1374417386488472);
    (EN => WL) = (0.15250289748255022, 0.13431150006883583);
    (A => WL_N) = (0.18450950719214648, 0.23056763832656915);
    (EN => WL_N) = (0.18137029891913947, 0.2276311410718877);
  endspecify
endmodule
`endcelldefine
