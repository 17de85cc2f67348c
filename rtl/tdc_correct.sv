// Stage bit sampling, alignment and code correction for the TDC pipeline.
module tdc_correct (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       admit,     // a new sample may enter the pipeline
  input  logic       flush,     // drop the samples in flight
  input  logic       s1_t3,
  input  logic       s1_t5,
  input  logic       s2_t3,
  input  logic       s2_t5,
  input  logic       s3_t3,
  input  logic       s3_t5,
  input  logic [9:1] b,
  output logic       valid,
  output logic [5:0] code
);

  function automatic logic [1:0] stage_digit(input logic t3, input logic t5);
    return t5 ? 2'd2 : (t3 ? 2'd1 : 2'd0);
  endfunction

  function automatic logic [3:0] ones(input logic [9:1] thermometer);
    logic [3:0] total;
    total = '0;
    for (int i = 1; i <= 9; i++)
      total += {3'b000, thermometer[i]};
    return total;
  endfunction

  logic [1:0] d1_early;
  logic [1:0] d1;
  logic [1:0] d2_early;
  logic [1:0] d2;
  logic [1:0] d3;
  logic [3:0] back_end;
  logic       valid_early;
  logic       valid_late;
  logic signed [7:0] digit1;
  logic signed [7:0] digit2;
  logic signed [7:0] digit3;
  logic signed [7:0] back_count;
  logic signed [7:0] sum;

  // ODD STAGES AND ALIGNMENT
  // Stages 1 and 3 latch on the falling edge, so they are read on the rising edge.
  // The timing notes count from a START in the cycle that begins at 0 ns.
  always_ff @(posedge clk) begin
    d1_early <= stage_digit(s1_t3, s1_t5);  // 10 ns
    d1       <= d1_early;                   // 20 ns
    d2       <= d2_early;                   // 20 ns
    d3       <= stage_digit(s3_t3, s3_t5);  // 20 ns
  end

  // EVEN STAGES
  always_ff @(negedge clk) begin
    d2_early <= stage_digit(s2_t3, s2_t5);  // 15 ns
    back_end <= ones(b);                    // 25 ns
  end

  // CORRECTION
  always_comb begin
    digit1     = {6'b000000, d1};
    digit2     = {6'b000000, d2};
    digit3     = {6'b000000, d3};
    back_count = {4'b0000, back_end};
    sum        = 8'sd16 * digit1 + 8'sd8 * (8'sd2 - digit2) + 8'sd4 * digit3 + 8'sd7 - back_count;
  end

  always_ff @(posedge clk) begin
    if (sum < 0)
      code <= 6'd0;
    else if (sum > 8'sd63)
      code <= 6'd63;
    else
      code <= sum[5:0];                     // 30 ns
  end

  // VALID PIPELINE
  // A sample that completed before the flush edge keeps its flag.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      valid_early <= 1'b0;
      valid_late  <= 1'b0;
      valid       <= 1'b0;
    end else begin
      valid_early <= admit;
      valid_late  <= valid_early && !flush;
      valid       <= valid_late;
    end
  end

endmodule
