# Pipelined time-to-digital converter on IHP SG13G2

A 6-bit time-to-digital converter that measures the interval from a START edge to a STOP edge
at 100 MS/s. The COARSE pin selects a 5 ps LSB over 320 ps (fine) or a 20 ps LSB over 1.28 ns
(coarse). Three 1.5-bit pipeline stages and a 3-bit back end are gated delay lines of
current-starved cells, each line serving as its own time register. A time amplifier of gain 2
passes each residue on, and a calibration controller trims every cell delay at start-up by
closing the first stage into a ring and counting its cycles against the clock.

The circuit is transistor level on sg13_lv devices and cap_cmim capacitors, hand-written SPICE
in `spice/`, with the digital part in SystemVerilog in `rtl/`, run inside ngspice through
d_cosim with Verilator.

```
 START,STOP -> front -> stage 1 -> stage 2 -> stage 3 -> back end
                          | ring     |          |          |
   IREF -> bias+DAC ------+----------+----------+----------+   VBN VBP VBT (shared)
                          v
                 ring divider -> digital: calibration, range, correction -> CODE, VALID
```

## Results

Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off. This first circuit is not
signed off: every row that is not met stands in `signoff/pending` with its figure or reason.
The table below is written by `tools/results_table.py` from the reports of the last whole run
(`make signoff`). Every figure comes from the schematic (no block is drawn yet) or says so.

<!-- results begin -->
<!-- results end -->

## Blocks

| Cell | File | Contents |
|---|---|---|
| tdc_stage | spice/tdc_stage.sp | five head cells, the closing cell, eight gated cells, latches at taps 3 and 5, selector, window timing, time amplifier |
| tdc_backend | spice/tdc_backend.sp | five head cells, closing-cell replica, ten gated cells, nine latches |
| tdc_front | spice/tdc_front.sp | START and STOP flip-flops cleared in the clock-low phase, STOP delayed by six matched cells |
| tdc_bias | spice/tdc_bias.sp | 20 uA reference, 5-bit current-steering trim DAC, range diodes for VBN, VBP and VBT |
| tdc_ringdiv | spice/tdc_ringdiv.sp | glitch-free clock gate and divide-by-4 of kit flip-flops |
| tdc_core | spice/tdc_core.sp | the analog top that wires the five cells (included by the benches) |

The gated cell (`tdc_cell`) is one current-starved inverter whose enable switch sits between
the inverter device and the starve device, so the starve gates stay on VBN and VBP. The closing
cell (`tdc_close`) shares its starve devices between a line front and a ring front. The time
amplifier (`tdc_ta`, `tdc_comp`) takes its current from VBT, a mirror of the trimmed sum that is
divided by four in the coarse range.

## Where this circuit departs from the plan

- The bias has a third output, VBT, for the time amplifiers. The fine cells run close to their
  speed limit, so their delay is not inverse to the starve current, and the amplifiers need a
  current that is (one unit carries the trimmed sum in the fine range, a quarter in coarse).
- A gated cell's enable switch sits between the inverter and the starve device, so the starve
  gates stay on VBN and VBP and no gating charge is drawn from the bias.
- The reset pulse starts one delay gate after the phase rises, so START is accepted from
  1.5 ns after CLK rises, and t_dec is about 1 ns so the next stage's window is open first.
- The controller's count targets are 104 (fine) and 122 (coarse), aimed at the ratio of ring
  to line cell delay measured at the typical corner, not at 18 nominal cell delays.

## Using it

The tools the project needs are on the machine image: ngspice 45 with d_cosim, Verilator,
Yosys, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command. Python needs
numpy and pytest.

Run the converter at the typical corner, printing its codes (fine range, then `COARSE=1`):

    make run

Run the tests, the whole sign-off on every configuration and print the open items (this is
what CI runs):

    make check

`make cal` runs the calibration bench, which is too long for CI.
