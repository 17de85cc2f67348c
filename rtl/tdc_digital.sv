// Digital back end of the pipelined TDC.
module tdc_digital #(
  parameter int WAIT_CYCLES      = 8,
  parameter int WINDOW_FINE      = 8,
  parameter int WINDOW_COARSE    = 32,
  parameter int THRESHOLD_FINE   = 111,
  parameter int THRESHOLD_COARSE = 114,
  parameter int HOLD_CYCLES      = 16
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       COARSE,
  input  logic       CAL_BYPASS,
  input  logic [4:0] TRIM_IN,
  input  logic       Q1,
  input  logic       Q0,
  input  logic       S1_T3,
  input  logic       S1_T5,
  input  logic       S2_T3,
  input  logic       S2_T5,
  input  logic       S3_T3,
  input  logic       S3_T5,
  input  logic [9:1] B,
  output logic       RANGE,
  output logic       RING,
  output logic       GATE,
  output logic [4:0] TRIM,
  output logic       VALID,
  output logic [5:0] CODE
);

  localparam int HOLD_BITS = $clog2(HOLD_CYCLES + 1);

  logic [1:0]           reset_sync;
  logic                 rst_n;
  logic [1:0]           coarse_sync;
  logic                 ready;
  logic                 retune;
  logic [HOLD_BITS-1:0] hold;
  logic                 range_held;
  logic [4:0]           trim_held;

  // RESET SYNCHRONISER
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

  // COARSE SYNCHRONISER
  // Not reset, so that the first range after reset is already the pin value.
  always_ff @(posedge CLK)
    coarse_sync <= {coarse_sync[0], COARSE};

  // CALIBRATION AND RANGE
  tdc_cal #(
    .WAIT_CYCLES      (WAIT_CYCLES),
    .WINDOW_FINE      (WINDOW_FINE),
    .WINDOW_COARSE    (WINDOW_COARSE),
    .THRESHOLD_FINE   (THRESHOLD_FINE),
    .THRESHOLD_COARSE (THRESHOLD_COARSE)
  ) cal (
    .clk          (CLK),
    .rst_n        (rst_n),
    .coarse       (coarse_sync[1]),
    .coarse_pin   (COARSE),
    .cal_bypass   (CAL_BYPASS),
    .trim_in      (TRIM_IN),
    .q1           (Q1),
    .q0           (Q0),
    .range_coarse (range_held),
    .ring         (RING),
    .gate         (GATE),
    .trim         (trim_held),
    .ready        (ready),
    .retune       (retune)
  );

  // PRELOADED CODE DURING RESET
  // The registers take the preload only on a clock edge in reset, so the pins pass it on
  // until then and an operating point found in reset already holds the code.
  assign RANGE = (!rst_n && CAL_BYPASS) ? COARSE : range_held;
  assign TRIM  = (!rst_n && CAL_BYPASS) ? TRIM_IN : trim_held;

  // HOLD-OFF AFTER RETUNE
  always_ff @(posedge CLK or negedge rst_n) begin
    if (!rst_n)
      hold <= CAL_BYPASS ? '0 : HOLD_BITS'(HOLD_CYCLES);
    else if (retune)
      hold <= HOLD_BITS'(HOLD_CYCLES);
    else if (hold != 0)
      hold <= hold - 1'b1;
  end

  // CODE PIPELINE
  tdc_correct correct (
    .clk   (CLK),
    .rst_n (rst_n),
    .admit (ready && !retune && hold == 0),
    .flush (retune || !ready),
    .s1_t3 (S1_T3),
    .s1_t5 (S1_T5),
    .s2_t3 (S2_T3),
    .s2_t5 (S2_T5),
    .s3_t3 (S3_T3),
    .s3_t5 (S3_T5),
    .b     (B),
    .valid (VALID),
    .code  (CODE)
  );

endmodule
