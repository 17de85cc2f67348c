import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["tdc_digital.sv", "tdc_cal.sv", "tdc_correct.sv"]

# The ring model gives 97.01 + code ring cycles per fine window and the same per
# coarse window at code - 6. A bit is kept while the count is at most 111 (fine) or
# 114 (coarse), so the search lands on 14 and 23: those codes count 111 and 114, and
# the next ones one more.
THRESHOLD = {"fine": 111, "coarse": 114}
EXPECTED_FINE = 14
EXPECTED_COARSE = 23

TESTBENCH = r"""
`timescale 1ns/1fs
module tdc_digital_tb;
  parameter real PERIOD = 10.0;
  parameter int  SCALE  = 1;

  localparam int WINDOW_FINE   = 8 * SCALE;
  localparam int WINDOW_COARSE = 32 * SCALE;
  localparam int HOLD          = 16;
  localparam int LAST          = 20000;

  typedef struct packed {
    logic [1:0] d1;
    logic [1:0] d2;
    logic [1:0] d3;
    logic [3:0] b;
  } sample_t;

  logic       CLK = 0;
  logic       RST_N = 0;
  logic       COARSE = 1;
  logic       CAL_BYPASS = 0;
  logic [4:0] TRIM_IN = 0;
  logic       Q1;
  logic       Q0;
  logic       S1_T3 = 0, S1_T5 = 0, S2_T3 = 0, S2_T5 = 0, S3_T3 = 0, S3_T5 = 0;
  logic [9:1] B = 0;
  logic       RANGE, RING, GATE, VALID;
  logic [4:0] TRIM;
  logic [5:0] CODE;

  tdc_digital #(
    .WAIT_CYCLES   (8 * SCALE),
    .WINDOW_FINE   (WINDOW_FINE),
    .WINDOW_COARSE (WINDOW_COARSE)
  ) dut (.*);

  always #(PERIOD / 2) CLK = !CLK;

  // RING AND DIVIDER MODEL
  logic ro = 0;
  logic gate_latched = 0;
  logic gclk;
  int   gclk_edges = 0;
  int   window_start = 0;

  function automatic real ring_frequency(input logic coarse, input logic [4:0] code);
    real cycles;
    cycles = coarse ? 97.01 + real'(code) - 6.0 : 97.01 + real'(code);
    return cycles / (PERIOD * (coarse ? WINDOW_COARSE : WINDOW_FINE));
  endfunction

  always begin
    if (RING) begin
      ro = 1;
      #(0.5 / ring_frequency(RANGE, TRIM));
      ro = 0;
      #(0.5 / ring_frequency(RANGE, TRIM));
    end else begin
      ro = 0;
      @(posedge RING);
    end
  end

  always_latch
    if (!ro) gate_latched = GATE;

  assign gclk = ro && gate_latched;

  initial begin
    Q0 = 1'($urandom_range(0, 1));
    Q1 = 1'($urandom_range(0, 1));
  end

  always @(posedge gclk) begin
    gclk_edges = gclk_edges + 1;
    #0.03 Q0 = !Q0;
  end

  always @(negedge Q0)
    #0.05 Q1 = !Q1;

  always @(posedge GATE)
    window_start = gclk_edges;

  // STAGE BITS
  int      cycle = 0;
  sample_t samples [0:LAST];
  logic    valid_of [0:LAST];

  function automatic sample_t pick(input int index);
    int k;
    sample_t s;
    k = (index * 97) % 270;
    s.d1 = 2'(k % 3);
    s.d2 = 2'((k / 3) % 3);
    s.d3 = 2'((k / 9) % 3);
    s.b  = 4'((k / 27) % 10);
    return s;
  endfunction

  function automatic logic [1:0] stage_bits(input logic [1:0] digit);
    return {digit == 2'd2, digit == 2'd1};
  endfunction

  function automatic int expected(input sample_t s);
    int sum;
    sum = 16 * int'(s.d1) + 8 * (2 - int'(s.d2)) + 4 * int'(s.d3) + 7 - int'(s.b);
    return sum < 0 ? 0 : (sum > 63 ? 63 : sum);
  endfunction

  always @(posedge CLK) begin
    cycle = cycle + 1;
    samples[cycle] = pick(cycle);
    #0.3;
    {S2_T5, S2_T3} = stage_bits(samples[cycle - 1].d2);
    for (int i = 1; i <= 9; i++)
      B[i] = (i <= int'(samples[cycle - 2].b));
  end

  always @(negedge CLK) begin
    #0.3;
    {S1_T5, S1_T3} = stage_bits(samples[cycle].d1);
    {S3_T5, S3_T3} = stage_bits(samples[cycle - 1].d3);
  end

  // CHECKS
  int errors = 0;
  int codes_checked = 0;

  task automatic fail(input string message);
    errors++;
    $display("FAIL %0t %s", $time, message);
  endtask

  always @(posedge CLK) begin
    #1;
    if (cycle > 3) begin
      valid_of[cycle - 3] = VALID;
      if (VALID) begin
        codes_checked++;
        $display("sample %0d %0d %0d %0d code %0d", samples[cycle - 3].d1,
                 samples[cycle - 3].d2, samples[cycle - 3].d3, samples[cycle - 3].b, CODE);
        if (int'(CODE) != expected(samples[cycle - 3]))
          fail($sformatf("code %0d, expected %0d", CODE, expected(samples[cycle - 3])));
      end
    end
    if (VALID && (RING || GATE))
      fail("VALID during calibration");
  end

  // Windows and decisions of the calibration, in order
  int    windows = 0;
  logic  window_range [0:63];
  int    window_cycles [0:63];
  int    open_cycle;

  always @(posedge CLK) begin
    #0.5;
    if (dut.cal.state == 3'd3 && dut.cal.timer == 0) begin  // DRAIN
      $display("window range %0d trial %05b count %0d edges %0d",
               RANGE, TRIM, dut.cal.count, gclk_edges - window_start);
      if (int'(dut.cal.count) != gclk_edges - window_start)
        fail("divider count differs from the gated ring edges");
    end
  end

  always @(posedge GATE) begin
    open_cycle = cycle;
    window_range[windows] = RANGE;
    if (!RING)
      fail("GATE without RING");
  end

  always @(negedge GATE) begin
    window_cycles[windows] = cycle - open_cycle;
    windows = windows + 1;
  end

  task automatic wait_valid(input int limit);
    int n;
    for (n = 0; n < limit && !VALID; n++)
      @(posedge CLK);
    if (!VALID)
      fail("VALID did not rise");
    #2;
  endtask

  task automatic check_calibration(input logic first);
    if (windows != 10)
      fail($sformatf("%0d windows, expected 10", windows));
    for (int k = 0; k < 10 && k < windows; k++) begin
      logic range_expected;
      range_expected = (k < 5) ? first : !first;
      if (window_range[k] != range_expected)
        fail($sformatf("window %0d in range %0d", k, window_range[k]));
      if (window_cycles[k] != (range_expected ? WINDOW_COARSE : WINDOW_FINE))
        fail($sformatf("window %0d lasted %0d cycles", k, window_cycles[k]));
    end
    if (dut.cal.code_fine != 5'(FINE) || dut.cal.code_coarse != 5'(COARSE_CODE))
      fail($sformatf("codes fine %0d coarse %0d", dut.cal.code_fine, dut.cal.code_coarse));
  endtask

  localparam int FINE = @FINE@;
  localparam int COARSE_CODE = @COARSE@;

  task automatic switch_range(input logic value);
    int edge_cycle;
    logic old_range;
    old_range = RANGE;
    #(PERIOD * 0.37);
    COARSE = value;
    edge_cycle = -1;
    for (int n = 0; n < 8 && edge_cycle < 0; n++) begin
      @(posedge CLK);
      #0.2;
      if (RANGE != old_range) edge_cycle = cycle;
    end
    if (edge_cycle < 0 || RANGE != value)
      fail("RANGE did not follow COARSE");
    if (TRIM != (value ? 5'(COARSE_CODE) : 5'(FINE)))
      fail($sformatf("TRIM %0d after the switch", TRIM));
    repeat (HOLD + 8) @(posedge CLK);
    #2;
    for (int c = edge_cycle - 2; c <= edge_cycle + HOLD - 1; c++)
      if (valid_of[c]) fail($sformatf("sample %0d valid across the switch at %0d", c, edge_cycle));
    if (!valid_of[edge_cycle - 3]) fail("sample completed before the switch was dropped");
    if (!valid_of[edge_cycle + HOLD]) fail("VALID held off too long");
    $display("switch at cycle %0d to range %0d", edge_cycle, value);
  endtask

  initial begin
    repeat (LAST - 10) @(posedge CLK);
    fail("bench did not finish");
    $finish;
  end

  initial begin
    // Calibration, coarse range first
    repeat (3) @(posedge CLK);
    #3 RST_N = 1;
    wait_valid(2000);
    check_calibration(1'b1);
    if (RANGE != 1'b1 || TRIM != 5'(COARSE_CODE)) fail("coarse code not applied");
    repeat (300) @(posedge CLK);

    switch_range(1'b0);
    repeat (100) @(posedge CLK);
    switch_range(1'b1);

    // Reset inside a window, then fine range first
    COARSE = 0;
    #(PERIOD * 0.4) RST_N = 0;
    #(PERIOD * 2) RST_N = 1;
    for (int n = 0; n < 100 && !GATE; n++) @(posedge CLK);
    if (!GATE) fail("no window after reset");
    #(PERIOD * 3.2) RST_N = 0;
    #0.1;
    if (RANGE || RING || GATE || VALID || TRIM != 0) fail("outputs not cleared by RST_N");
    #(PERIOD * 2) RST_N = 1;
    windows = 0;
    wait_valid(2000);
    check_calibration(1'b0);
    repeat (100) @(posedge CLK);

    // Calibration bypass: the preload stands on the pins from the start of reset, and the
    // first conversion after reset is valid, with no hold-off
    #(PERIOD * 0.4) RST_N = 0;
    CAL_BYPASS = 1;
    TRIM_IN = 5'd9;
    #0.1;
    if (TRIM != 5'd9 || RANGE != 1'b0 || RING || GATE || VALID)
      fail($sformatf("bypass reset: TRIM %0d RANGE %0d", TRIM, RANGE));
    #(PERIOD * 2) RST_N = 1;
    windows = 0;
    begin
      int n;
      for (n = 0; n < 40 && !VALID; n++) begin
        @(posedge CLK);
        #0.2;
        if (TRIM != 5'd9 || RANGE != 1'b0) fail("preload moved after reset");
      end
      if (n > 5) fail($sformatf("bypass VALID after %0d cycles", n));
    end
    if (windows != 0 || RING) fail("calibration ran in bypass");
    COARSE = 1;
    repeat (30) @(posedge CLK);
    if (TRIM != 5'd9 || RANGE != 1'b1) fail("TRIM_IN not held in the coarse range");

    // The same in the coarse range, with another code
    #(PERIOD * 0.4) RST_N = 0;
    TRIM_IN = 5'd22;
    #0.1;
    if (TRIM != 5'd22 || RANGE != 1'b1) fail($sformatf("coarse bypass reset: TRIM %0d RANGE %0d", TRIM, RANGE));
    #(PERIOD * 2) RST_N = 1;
    begin
      int n;
      for (n = 0; n < 40 && !VALID; n++) begin
        @(posedge CLK);
        #0.2;
      end
      if (n > 5) fail($sformatf("coarse bypass VALID after %0d cycles", n));
    end
    if (TRIM != 5'd22 || RANGE != 1'b1) fail("coarse preload not held");
    repeat (50) @(posedge CLK);

    $display("codes checked %0d", codes_checked);
    if (codes_checked < 500) fail("too few codes checked");
    $display("%0d passed, %0d failed", errors == 0, errors != 0);
    $finish;
  end
endmodule
"""


def build(tmp_path, period, scale):
    if shutil.which("verilator") is None:
        pytest.skip("verilator not installed")
    bench = tmp_path / "tdc_digital_tb.sv"
    bench.write_text(TESTBENCH.replace("@FINE@", str(EXPECTED_FINE))
                              .replace("@COARSE@", str(EXPECTED_COARSE)))
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "tdc_digital_tb", "--Mdir", str(tmp_path / "obj"),
               f"-GPERIOD={period}", f"-GSCALE={scale}", str(bench)]
    command += [str(ROOT / "rtl" / name) for name in SOURCES]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return tmp_path / "obj" / "Vtdc_digital_tb"


def formula(d1, d2, d3, b):
    return max(0, min(63, 16 * d1 + 8 * (2 - d2) + 4 * d3 + 7 - b))


@pytest.mark.parametrize("period, scale", [(10.0, 1), (5.0, 2)], ids=["100MHz", "200MHz"])
def test_digital(tmp_path, period, scale):
    binary = build(tmp_path, period, scale)
    result = subprocess.run([binary, "+verilator+seed+7", "+verilator+rand+reset+0"],
                            capture_output=True, text=True, timeout=600)
    log = result.stdout
    (tmp_path / "run.log").write_text(log)
    assert "FAIL" not in log, "\n".join(line for line in log.splitlines() if "FAIL" in line)
    assert "1 passed, 0 failed" in log

    seen = set()
    for d1, d2, d3, b, code in re.findall(r"sample (\d) (\d) (\d) (\d) code (\d+)", log):
        sample = (int(d1), int(d2), int(d3), int(b))
        assert int(code) == formula(*sample), sample
        seen.add(sample)
    assert len(seen) == 270

    counts = [int(c) for c in re.findall(r"window range \d trial \d+ count (\d+)", log)]
    assert len(counts) == 20

    # Keep rule, including both sides of the threshold
    decisions = re.findall(r"tdc_cal: range\s+(\w+) bit \d trial \d+ count (\d+)\s+(kept|cleared)", log)
    assert len(decisions) == 20
    for name, count, decision in decisions:
        assert (decision == "kept") == (int(count) <= THRESHOLD[name]), (name, count, decision)
    for name, threshold in THRESHOLD.items():
        assert (name, str(threshold), "kept") in decisions
        assert (name, str(threshold + 1), "cleared") in decisions
