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

The table below the hand table is written by `tools/results_table.py` from the last whole
sign-off run. The hand table holds `signoff sim` runs of the blocks of this commit (schematic,
every one) with the line, trim, ta and cal benches; the cal figures come from the controller's
RTL against the ring periods swept on transistors, a model of the closed loop.

| Figure | slow fine | tt fine | fast fine | slow coarse | tt coarse | fast coarse |
|---|---|---|---|---|---|---|
| LSB after trim (ps) | 7.47 | 4.85 | 4.14 | 18.8 | 17.2 | 16.9 |
| trim code | 31 | 31 | 0 | 31 | 11 | 7 |
| ring against line (%) | +6.0 | +6.3 | +7.4 | +8.3 | +13.5 | +16.2 |
| line Td at codes 0 / 16 / 31 (ps) | 67.7 / 61.8 / 60.0 | 44.7 / 40.4 / 39.1 | 33.4 / 29.8 / 28.7 | 319 / 194 / 150 | 199 / 122 / 97 | 189 / 99 / 75 |
| line memory (%) | 0.002 | 0.003 | 0.004 | 1.47 | 1.90 | 2.87 |
| TA gain | 1.982 | 2.666 | 2.803 | -0.18 | 1.789 | 2.202 |
| TA offset after the head (cells) | -0.08 | -1.91 | -2.43 | -5.08 | -1.97 | -2.42 |
| calibrated code error (model) | 0 | | 0 | 0 | | 0 |

The whole converter at tt in the fine range (ramp bench, `signoff sim` of commit 29cf8f4, the
amplifier's narrower charge-switch drivers, schematic) gave a supply power of 1.73 mW at trim
code 31, a code gain of 0.33, 20.1 LSB from the best-fit line, three falling steps and five
wrong end cases, in 100 CPU-minutes. In the coarse range (commit 00008b3, the amplifier at the
whole sum and its earlier comparator) it gave 1.32 mW and codes 23, 39 and 55 only.
The simulation options' interval error against trap at reltol 1e-5 is in doc/accuracy.md.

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
the inverter device and the starve device, so the starve gates stay on VBN and VBP. Weak clamps
set the inner node on the side that fires next during the reset. Every enable edge switches the
gates of all the switches in the converter, so their width is held to what the fine range needs
at tt. The closing cell (`tdc_close`) shares its starve devices between a line front and a ring
front.

The time amplifier (`tdc_ta`, `tdc_comp`) takes every current from VBT, a mirror of the trimmed
sum that is divided by three in the fine range and by four in the coarse range, because its
mirrors run all the time and set most of the supply power. Its main and replica capacitors rest on a
precharge level until RESEN. From RESEN each is discharged by one sink unit until its own
comparator trips, and the main one also takes two source units during a charge window that
closes three always-enabled cells after the selected tap fires. The output runs from the
replica's trip to the main one's, which is twice the window, so both comparator delays cancel.
A tripped capacitor is clamped until the next conversion, so the stage has one operating point.

## Where this circuit departs from the plan

- The bias has a third output, VBT, for the time amplifiers. The fine cells run close to their
  speed limit, so their delay is not inverse to the starve current, and the amplifiers need a
  current that is (one unit carries a third of the trimmed sum in the fine range, a quarter in
  coarse).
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
