// Stage 1 ring at its swept periods around the shipped controller, for the cal bench's model.
`timescale 1ns/1fs
module cal_ring;
  parameter real CLOCK  = 10.0;
  parameter bit  COARSE = 1'b0;
  parameter int  LIMIT  = 4000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        q1, q0;
  logic [25:0] din;
  logic [14:0] dout;
  logic        range_coarse, ring, gate;
  logic [4:0]  trim;

  // din and dout as in the d_cosim instance, most significant bit first
  assign din = {rst_n, COARSE, 1'b0, 5'b00000, q1, q0, 6'b000000, 9'b000000000, clk};
  assign {range_coarse, ring, gate, trim} = dout[14:7];

  tdc_cosim dut (.din(din), .dout(dout));

  always #(CLOCK / 2) clk = !clk;

  // SWEPT PERIODS
  real period [0:31];

  initial begin
    string path;
    int    file, code, found;
    real   value;
    if (!$value$plusargs("periods=%s", path))
      $fatal(1, "no +periods= file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    for (int k = 0; k < 32; k++) begin
      found = $fscanf(file, "%d %f\n", code, value);
      if (found != 2 || code != k || !(value > 0.0))
        $fatal(1, "%s: line %0d is not code %0d and a period in ns", path, k + 1, k);
      period[k] = value;
    end
    $fclose(file);
  end

  // RING, CLOCK GATE AND DIVIDER
  // The divider is never reset, so it starts from a random state as in silicon.
  logic ro = 1'b0;
  logic gate_latched = 1'b0;
  logic gclk;

  always begin
    if (ring) begin
      ro = 1'b1;
      #(period[trim] / 2);
      ro = 1'b0;
      #(period[trim] / 2);
    end else begin
      ro = 1'b0;
      @(posedge ring);
    end
  end

  always_latch
    if (!ro) gate_latched = gate;

  assign gclk = ro && gate_latched;

  initial begin
    q0 = 1'($urandom_range(0, 1));
    q1 = 1'($urandom_range(0, 1));
  end

  always @(posedge gclk)
    #0.05 q0 = !q0;

  always @(negedge q0)
    #0.05 q1 = !q1;

  // SELECTED RANGE UNTIL HELD
  logic started = 1'b0;
  logic held = 1'b0;
  int   steps = 0;

  always @(posedge gate)
    if (!held && range_coarse == COARSE)
      steps++;

  initial begin
    repeat (3) @(posedge clk);
    #(CLOCK * 0.3) rst_n = 1'b1;
    for (int cycle = 0; cycle < LIMIT && !held; cycle++) begin
      @(posedge clk);
      #(CLOCK * 0.1);
      if (ring && range_coarse == COARSE)
        started = 1'b1;
      else if (started && range_coarse != COARSE)
        held = 1'b1;
    end
    if (!held)
      $fatal(1, "the selected range was not held within %0d cycles", LIMIT);
    $display("held_code = %0d", COARSE ? dut.core.cal.code_coarse : dut.core.cal.code_fine);
    $display("steps = %0d", steps);
    $finish;
  end
endmodule
