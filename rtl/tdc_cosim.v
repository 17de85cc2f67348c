// d_cosim wrapper of tdc_digital with one input and one output vector.
module tdc_cosim #(
  parameter WAIT_CYCLES      = 8,
  parameter WINDOW_FINE      = 8,
  parameter WINDOW_COARSE    = 32,
  // A bit is kept while the ring counts at most this many cycles in 80 ns or 320 ns: the
  // nominal 111 in the fine range, whose steps near the top codes are under 1 %; in the
  // coarse range 111 plus half a low-code step, so its search rounds instead of landing slow.
  parameter THRESHOLD_FINE   = 111,
  parameter THRESHOLD_COARSE = 114,
  parameter HOLD_CYCLES      = 16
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
    .WAIT_CYCLES      (WAIT_CYCLES),
    .WINDOW_FINE      (WINDOW_FINE),
    .WINDOW_COARSE    (WINDOW_COARSE),
    .THRESHOLD_FINE   (THRESHOLD_FINE),
    .THRESHOLD_COARSE (THRESHOLD_COARSE),
    .HOLD_CYCLES      (HOLD_CYCLES)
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
