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

Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off. This circuit is not signed
off: every row that is not met stands in `signoff/pending` with its figure or reason.

No whole sign-off run of this circuit has finished yet. The clean-clone CI run of commit
c4d2f0d (schematic) ran every bench except the two whole-converter runs, which had not finished
after 70 minutes when the session ended, so the generated table below is empty until
`make signoff` finishes once. The figures of that run, and of `signoff sim` runs of the trim,
cal and ramp benches on the same blocks, are these (schematic, every one):

| Figure | slow fine | tt fine | fast fine | slow coarse | tt coarse | fast coarse |
|---|---|---|---|---|---|---|
| LSB after trim (ps) | 7.44 | 4.86 | 4.34 | 21.8 | 24.9 | 30.2 |
| trim code | 31 | 31 | 2 | 31 | 0 | 0 |
| ring against line (%) | +7.7 | +8.2 | +11.4 | +17.8 | -30.7 | -66.5 |
| TA gain | 1.984 | 1.995 | 2.023 | no stops placed | 1.308 | 1.920 |
| TA offset after the head (cells) | +1.20 | +0.08 | -0.97 | | -8.17 | -7.71 |
| line Td at codes 0 / 16 / 31 (ps) | 72.5 / 62.8 / 59.8 | 48.2 / 41.4 / 39.2 | 36.2 / 30.8 / 29.0 | 338 / 219 / 174 | 198 / 129 / 105 | 226 / 113 / 85 |
| line memory (%) | 0.03 | 0.02 | 0.006 | 0.30 | 0.55 | 1.44 |
| calibrated code error (model) | 0 | | 2 | 0 | | sweep stopped |

The amplifier's gain sigma over mean is 1.90 % over 30 fixed-seed samples at tt fine. The
whole converter at tt in the fine range (ramp bench, `signoff sim`, 103 CPU-minutes) gave a code
gain of 0.31, 16.2 LSB from the best-fit line, four falling steps, all five end cases right and
a supply power of 4.53 mW. The power limit of 2 mW, met by the first circuit at 1.56 mW, is
missed, so this circuit fails the sign-off (doc/failures.md). The simulation options' interval
error against trap at reltol 1e-5 is in doc/accuracy.md.

<!-- results begin -->
<!-- written by tools/results_table.py; do not edit by hand -->

No whole run of this circuit has finished; `python3 tools/results_table.py` writes the table here
after `make signoff`.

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
the inverter device and the starve device, so the starve gates stay on VBN and VBP. Each switch
has two half-width dummies that return its channel charge, and weak clamps set the inner node
during the reset, so a cell's delay does not depend on how long ago the line was enabled. The
closing cell (`tdc_close`) shares its starve devices between a line front and a ring front.

The time amplifier (`tdc_ta`, `tdc_comp`) takes every current from VBT, a mirror of the trimmed
sum that is divided by four in the coarse range. Its main and replica capacitors rest on a
precharge level until RESEN. From RESEN each is discharged by one sink unit until its own
comparator trips, and the main one also takes two source units during a charge window that
closes three always-enabled cells after the selected tap fires. The output runs from the
replica's trip to the main one's, which is twice the window, so both comparator delays cancel.
A tripped capacitor is clamped until the next conversion, so the stage has one operating point.

## Where this circuit departs from the plan

- The bias has a third output, VBT, for the time amplifiers. The fine cells run close to their
  speed limit, so their delay is not inverse to the starve current, and the amplifiers need a
  current that is (one unit carries the trimmed sum in the fine range, a quarter in coarse).
- A gated cell's enable switch sits between the inverter and the starve device, so the starve
  gates stay on VBN and VBP and no gating charge is drawn from the bias.
- The reset pulse starts one delay gate after the phase rises, so START is accepted from
  1.5 ns after CLK rises, and t_dec is about 1 ns so the next stage's window is open first.
- The amplifier's fixed part D is made by extending the charge window by three cells, not by
  holding the main discharge, and both discharges start at RESEN. This needs half the cells
  and ends a coarse output about 0.5 ns earlier. The change was reviewed (doc/design_review.rst,
  rows A1 onwards).
- CI judges calibration with the controller's RTL in Verilator against the ring periods swept on
  transistors at the corner, a model of the closed loop, because the closed loop on transistors
  takes one to two CPU-hours. `make cal` runs the closed loop as a record.

## Using it

The tools the project needs are on the machine image: ngspice 45 with d_cosim, Verilator,
Yosys, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command. Python needs
numpy and pytest.

Run the converter at the typical corner, printing its codes (fine range, then `COARSE=1`):

    make run

Run the tests, the whole sign-off on every configuration and print the open items (this is
what CI runs):

    make check

`make cal` runs the closed calibration loop on transistors at the slow and fast corners, which
is too long for CI. `make accuracy` compares the simulation options on six converter cycles
against trap at reltol 1e-5 and writes doc/accuracy.md.
