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
(`make signoff`, here the clean-clone CI run of commit 6a098b2). Every figure comes from the
schematic, since no block is drawn yet.
A row with a failed run at one corner reads "not measured" there. The logs of that run and of the
earlier whole run of commit 5243f4b give these figures at the typical corner: LSB after trim 5.00 ps (fine, code 23) and 20.4 ps
(coarse, code 21); ring against line +6.5 % and -10.6 %; TA gain 3.22 (fine) and 0.00
(coarse); line cell 61.2 ps at slow code 31 and 31.1 ps at fast code 0. At the slow corner the
stage's operating point does not converge, so trim and ta fail there.

The clean-clone CI run of commit 6a098b2 ran the whole converter at tt in the fine range
(schematic, 35 CPU-minutes): codes 23, 39 and 55 only, so stage 1 decides at the right points
but the residue chain returns a constant. Code gain 0.77 (0.48 in the coarse range, function_typical missed), largest
distance from the line 9.1 LSB, no falling step, 5 end cases wrong, supply power 1.56 mW.

<!-- results begin -->
<!-- written by tools/results_table.py; do not edit by hand -->

### tdc

From `signoff run signoff/tdc.toml` (schematic unless a status says otherwise).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fine-range LSB after trim, extracted stage | at least 4.6, at most 5.4 |  | ps |  |  |  | not measured |
| Coarse-range LSB after trim | at least 18.4, at most 21.6 |  | ps |  |  |  | not measured |
| Time-amplifier gain, untrimmed, both ranges | at least 1.96, at most 2.04 |  |  |  |  |  | not measured |
| Time-amplifier gain mismatch, sigma over mean | at most 0.01 | 0.27739 |  | tt coarse=0, sigma/mean of 30 samples | 0.27739 | 0.27739 | missed on the schematic |
| Code gain on the 16-step ramp, typical corner | at least 0.92, at most 1.08 | 0.48254 |  | tt coarse=1 | 0.48254 | 0.76516 | missed on the schematic |
| Code gain on the 16-step ramp, every corner | at least 0.92, at most 1.08 |  |  |  |  |  | not measured |
| Largest distance of a ramp code from the best-fit line | at most 1 |  | LSB |  |  |  | not measured |
| Ramp steps whose code falls | at most 0 |  |  |  |  |  | not measured |
| Supply power at 100 MS/s, fine range | at most 2 | 1.5581 | mW | tt coarse=0 | 1.5581 | 1.5581 | met on the schematic |
| Largest ramp distance from the best-fit line at 200 MS/s | at most 1 |  | LSB |  |  |  | not measured (stretch) |
| Largest code difference between the model and the transistors on the ramp | at most 1 |  | LSB |  |  |  | not measured |
| Calibrated code against the best code of a full sweep | at most 1 |  |  |  |  |  | not measured |
| Search steps from reset to a held code | at least 5, at most 5 |  |  |  |  |  | not measured |
| DNL against a best-fit line, fine range, model with mismatch | at most 0.7 |  | LSB |  |  |  | not measured |
| INL against a best-fit line, fine range, model with mismatch | at most 1.5 |  | LSB |  |  |  | not measured |
| Single-shot noise, fine range, .noise estimate in the model | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
| Failures of the self-checking logic bench | at most 0 |  |  |  |  |  | not measured |
| Output bits unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and antenna violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Ring half period over 9 against the line's cell delay (R2) | at least -2, at most 2 |  | % |  |  |  | not measured |
| TA offset after the head, in cells (R3) | at least -0.5, at most 0.5 |  |  |  |  |  | not measured |
| TA offset across residues from 0 to 4.5 Td, in cells (R3) | at most 0.1 |  |  |  |  |  | not measured |
| Largest TA output distance from its line over residues 0 to 4.5 Td, in cells (R4) | at most 0.09 |  |  |  |  |  | not measured |
| Ramp end cases that miss 0, 63, 63, 0, 0 (R5) | at most 0 |  |  |  |  |  | not measured |
| Fine cell delay at trim code 31, slow corner, line of ten loaded cells (R1) | at most 36 | 61.21 | ps | slow coarse=0 | 61.21 | 61.21 | missed on the schematic |
| Fine cell delay at trim code 0, fast corner, line of ten loaded cells (R1) | at least 48 | 31.074 | ps | fast coarse=0 | 31.074 | 31.074 | missed on the schematic |

| Bench | CPU of its longest run (s) | CPU of all its runs (s) |
|---|---|---|
| ramp | 2380 | 4482 |
| ta | 117 | 1431 |
| trim | 157 | 462 |

### tdc_stage

From `signoff run signoff/tdc_stage.toml` (schematic unless a status says otherwise).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Time-amplifier gain of the drawn stage, untrimmed, both ranges | at least 1.96, at most 2.04 |  |  |  |  |  | not measured |

| Bench | CPU of its longest run (s) | CPU of all its runs (s) |
|---|---|---|
| ta | 154 | 603 |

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
