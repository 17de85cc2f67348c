// d_cosim wrapper of tdc_digital with one input and one output vector.
module tdc_cosim #(
  parameter WAIT_CYCLES   = 8,
  parameter WINDOW_FINE   = 8,
  parameter WINDOW_COARSE = 32,
  // Ring counts in 80 ns and 320 ns at the trim target. The ring cell runs 6.5 % slower than
  // a line cell in the fine range and 9 % faster in the coarse range at the typical corner,
  // so the targets aim the ring there rather than at 18 nominal cell delays.
  parameter TARGET_FINE   = 104,
  parameter TARGET_COARSE = 122,
  parameter HOLD_CYCLES   = 16
) (
  // A d_cosim instance lists the most significant bit first, so its nodes
  // follow these concatenations from left to right.
  // din  = {RST_N, COARSE, CAL_BYPASS, TRIM_IN[4:0], Q1, Q0, S1_T3, S1_T5,
  //         S2_T3, S2_T5, S3_T3, S3_T5, B[9:1], CLK}
  // dout = {RANGE, RING, GATE, TRIM[4:0], VALID, CODE[5:0]}
  input  [25:0] din,
  output [14:0] dout
);

  tdc_digital #(
    .WAIT_CYCLES   (WAIT_CYCLES),
    .WINDOW_FINE   (WINDOW_FINE),
    .WINDOW_COARSE (WINDOW_COARSE),
    .TARGET_FINE   (TARGET_FINE),
    .TARGET_COARSE (TARGET_COARSE),
    .HOLD_CYCLES   (HOLD_CYCLES)
  ) core (
    .CLK        (din[0]),
    .B          (din[9:1]),
    .S3_T5      (din[10]),
    .S3_T3      (din[11]),
    .S2_T5      (din[12]),
    .S2_T3      (din[13]),
    .S1_T5      (din[14]),
    .S1_T3      (din[15]),
    .Q0         (din[16]),
    .Q1         (din[17]),
    .TRIM_IN    (din[22:18]),
    .CAL_BYPASS (din[23]),
    .COARSE     (din[24]),
    .RST_N      (din[25]),
    .CODE       (dout[5:0]),
    .VALID      (dout[6]),
    .TRIM       (dout[11:7]),
    .GATE       (dout[12]),
    .RING       (dout[13]),
    .RANGE      (dout[14])
  );

endmodule
