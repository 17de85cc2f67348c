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

All figures below come from the clean-clone CI run of commit a42fc96 (`.ci/run` with an empty
HOME, 43 minutes wall on 8 cores, 283 CPU-minutes printed by the benches' runs), schematic, which
ended with SIGNOFF OPEN for tdc and tdc_stage and exit 0. Its figures equal those of the earlier
runs of the same circuits (commits 7755da2 and d9deae4), at about 0.65 of their CPU time. The
generated table at the end is written by `tools/results_table.py` from that run's reports, and
the hand table holds figures that the same run printed but no row judges.
The cal figures come from the controller's RTL against the ring periods swept on transistors, a
model of the closed loop.

| Figure | slow fine | tt fine | fast fine | slow coarse | tt coarse | fast coarse |
|---|---|---|---|---|---|---|
| trim code | 31 | 31 | 2 | 27 | 9 | 3 |
| delay step at the code (%) | 0.41 | 0.42 | 2.62 | 3.53 | 3.10 | 3.69 |
| ring against line (%) | +1.39 | +1.50 | +1.42 | +0.67 | +0.54 | -1.08 |
| line Td at codes 0 / 16 / 31 (ps) | 85.4 / 67.7 / 61.0 | 56.6 / 44.1 / 39.5 | 42.2 / 32.4 / 28.9 | 329 / 223 / 140 | 196 / 133 / 88 | 175 / 105 / 65 |
| bias settling to 0.2 %, worst trim step, one line as the load (ns) | 66.1 | 55.8 | 50.2 | 11.8 | 12.7 | 15.9 |
| TA gain at code 16 | 1.948 | 1.924 | 1.860 | no figure | 2.019 | 2.053 |
| TA offset after the head (cells) | +3.05 | +1.89 | +0.63 | no figure | -0.61 | -1.40 |
| latest TA output end after the clock falls (ns; 5 is an output cut at the next rise) | 4.81 | 3.29 | 2.46 | no figure | 4.73 | 3.55 |
| TA static current at code 16 (uA) | 22.7 | 28.8 | 34.7 | no figure | 37.7 | 45.4 |
| held edge spread (cells) and stage-cycle energy (pJ) | | 0.42, 2.58 | | | 0.45, 2.62 | |
| calibrated code error (model) | 0 | | 0 | 0 | | 0 |

The settling figures come from the line bench, whose bias drives one line of cells. With the
whole converter as its load the fine-range bias settles several times more slowly, and these
figures are not the converter's wait after a code change.

The TA has no figure at slow coarse because the ta bench's calibration pulse ended before cell
6 at code 16 there. Every output now ends before the next window closes at the other corners,
since the comparators trip sooner and t_dec is one delay gate (doc/failures.md, The amplifier's
output against the next window). In the fine range the stage's gain reads 1.86 to 1.95 while
the amplifier alone gives 2.01 to 2.02 on its block bench; the cause is not found yet. Over 30
fixed-seed samples at tt fine, some amplifiers give no output at all, because their comparators'
short load mirrors mismatch by more than the precharge step. The TA holds 63 devices with its
comparators, kit gates and cells.

The whole converter at tt (ramp bench, 16 intervals from 10 % to 90 % of full scale, every
sample with VALID high, the clock started 60 ns after the preloaded code reached the pins):

| Figure | tt fine | tt coarse |
|---|---|---|
| trim code | 31 | 9 |
| codes | 17 19 24 29 33 37 37 41 45 47 49 51 57 62 63 63 | 11 11 11 11 19 27 27 26 30 43 43 43 43 47 51 59 |
| code gain, offset (LSB) | 0.927, +12.5 | 0.958, +0.7 |
| largest distance from the line (LSB), falling steps | 2.86, 0 | 6.72, 1 |
| end cases (0, 63, 63, 0, 0 expected) | 9 63 63 1 1 | 11 59 59 11 10 |
| supply power, VDD and IREF of the transistor circuit, logic not counted (mW) | 1.87 | 1.64 |
| VBN, VBP, VBT at the first and last conversion (V) | 0.822/0.822, 0.419/0.414, 0.466/0.466 | 0.450/0.443, 0.763/0.771, 0.388/0.391 |

The fine codes rise monotonically but sit about 12 LSB high; their cause is not read on the
converter's waveforms yet (the front end gives +1.32 cells against stage 1's head at tt fine,
about 10 LSB at the output, on its own deck, `make front`). The coarse codes now follow the
interval from 11 to 59, with flat runs and one falling step, where before this run they took
only the values that stage 1 decides. The stage bench gives a next-stage offset of +0.52 cell
and slopes of -2.47, -1.55 and -2.34 in the fine range, and -0.56 cell with slopes of -2.61,
-1.93 and -3.18 in the coarse range (tt, schematic, points in doc/stage_transfer.md). The simulation
options' interval error against trap at reltol 1e-5 is in doc/accuracy.md.

Each block's shortest bench at eight crossings of process, supply, temperature and passives
(`make crossed`, outside CI, schematic) is tabulated in doc/crossed_corners.md with the rows it
misses. Calibration ends within one code of the best code at all of them with the fine threshold
of 111 (it ended five codes off at ss, 1.32 V, -20 C with 114). The coarse ring runs 4.0 %
faster than its line at ff, 1.32 V, -20 C, and the other misses there are those of the locked
corners; all stand in signoff/pending under crossed_corners. The table's amplifier figures are
those of the earlier comparator and t_dec. The amplifier's benches rerun at the crossings on the
present circuits (doc/failures.md, Crossed corners) give ta_gain within its row at six of the
fifteen runs with a figure; at ss, 1.08 V, 85 C the coarse outputs are still cut.

<!-- results begin -->
<!-- written by tools/results_table.py; do not edit by hand -->

### tdc

From `signoff run signoff/tdc.toml` (schematic unless a status says otherwise).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fine-range LSB after trim, extracted stage | at least 4.6, at most 5.4 | 7.587 | ps | slow coarse=0 | 4.9031 | 7.587 | missed on the schematic |
| Coarse-range LSB after trim | at least 18.4, at most 21.6 | 19.729 | ps | tt coarse=1 | 19.729 | 20.125 | met on the schematic |
| Time-amplifier gain, untrimmed, both ranges | at least 1.96, at most 2.04 |  |  |  |  |  | not measured |
| Time-amplifier gain mismatch, sigma over mean | at most 0.01 | 0.23559 |  | tt coarse=0, sigma/mean of 30 samples | 0.23559 | 0.23559 | missed on the schematic |
| Code gain on the 16-step ramp, typical corner | at least 0.92, at most 1.08 | 0.92716 |  | tt coarse=0 | 0.92716 | 0.95818 | met on the schematic |
| Code gain on the 16-step ramp, every corner | at least 0.92, at most 1.08 |  |  |  |  |  | not measured |
| Largest distance of a ramp code from the best-fit line | at most 1 |  | LSB |  |  |  | not measured |
| Ramp steps whose code falls | at most 0 |  |  |  |  |  | not measured |
| Supply power at 100 MS/s, fine range | at most 2 | 1.8735 | mW | tt coarse=0 | 1.8735 | 1.8735 | met on the schematic |
| Largest ramp distance from the best-fit line at 200 MS/s | at most 1 |  | LSB |  |  |  | not measured (stretch) |
| Largest code difference between the model and the transistors on the ramp | at most 1 |  | LSB |  |  |  | not measured |
| Calibrated code against the best code of a full sweep | at most 1 | 0 |  | slow coarse=0 | 0 | 0 | met on the schematic |
| Search steps from reset to a held code | at least 5, at most 5 | 5 |  | slow coarse=0 | 5 | 5 | met on the schematic |
| DNL against a best-fit line, fine range, model with mismatch | at most 0.7 |  | LSB |  |  |  | not measured |
| INL against a best-fit line, fine range, model with mismatch | at most 1.5 |  | LSB |  |  |  | not measured |
| Single-shot noise, fine range, .noise estimate in the model | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
| Failures of the self-checking logic bench | at most 0 |  |  |  |  |  | not measured |
| Output bits unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and antenna violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Ring half period over 9 against the line's cell delay (R2) | at least -2, at most 2 | 1.4958 | % | tt coarse=0 | -1.082 | 1.4958 | met on the schematic |
| Line cell delay against the time since enable, 0.3 to 5 ns (T9) | at most 1 | 2.8578 | % | fast coarse=1 | 0.005576 | 2.8578 | missed on the schematic |
| TA offset after the head, in cells (R3) | at least -0.5, at most 0.5 |  |  |  |  |  | not measured |
| TA offset across residues from 0 to 4.5 Td, in cells (R3) | at most 0.1 |  |  |  |  |  | not measured |
| Largest TA output distance from its line over residues 0 to 4.5 Td, in cells (R4) | at most 0.09 |  |  |  |  |  | not measured |
| Ramp end cases that miss 0, 63, 63, 0, 0 (R5) | at most 0 |  |  |  |  |  | not measured |
| Position at which the stage's tap-3 decision changes, in cells | at least 2.5, at most 3.5 | 2.1632 |  | tt coarse=1 | 2.1632 | 2.485 | missed on the schematic |
| Position at which the stage's tap-5 decision changes, in cells | at least 4.5, at most 5.5 | 4.1622 |  | tt coarse=1 | 4.1622 | 4.4861 | missed on the schematic |
| Mean offset of the next stage's position against the ideal 1.5-bit transfer, in cells | at least -0.25, at most 0.25 | -0.56159 |  | tt coarse=1 | -0.56159 | 0.52411 | missed on the schematic |
| Largest deviation of the next stage's position from the offset ideal transfer, in cells | at most 0.15 | 3.8953 |  | tt coarse=1 | 1.0791 | 3.8953 | missed on the schematic |
| Spread of residue minus stop position of a held and restarted line, 17 stops over two cells | at most 0.04 | 0.44517 |  | tt coarse=1 | 0.42185 | 0.44517 | missed on the schematic |
| Fine cell delay at trim code 31, slow corner, line of ten loaded cells (R1) | at most 36 | 61.038 | ps | slow coarse=0 | 61.038 | 61.038 | missed on the schematic |
| Fine cell delay at trim code 0, fast corner, line of ten loaded cells (R1) | at least 48 | 42.217 | ps | fast coarse=0 | 42.217 | 42.217 | missed on the schematic |

The supply power row counts VDD and IREF of the transistor circuit. The logic (controller, correction, VALID) runs as RTL, and its own power is not in the figure.

| Bench | CPU of its longest run (s) | CPU of all its runs (s) |
|---|---|---|
| cal | 664 | 1974 |
| hold | 58 | 101 |
| ramp | 3391 | 6738 |
| stage | 1674 | 3336 |
| ta | 144 | 2372 |
| trim | 214 | 1135 |

### tdc_stage

From `signoff run signoff/tdc_stage.toml` (schematic unless a status says otherwise).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Time-amplifier gain of the drawn stage, untrimmed, both ranges | at least 1.96, at most 2.04 |  |  |  |  |  | not measured |

| Bench | CPU of its longest run (s) | CPU of all its runs (s) |
|---|---|---|
| ta | 142 | 703 |

<!-- results end -->

## Blocks

| Cell | File | Contents |
|---|---|---|
| tdc_stage | spice/tdc_stage.sp | five head cells, the closing cell, eight gated cells, latches at taps 3 and 5, selector, window timing, time amplifier |
| tdc_backend | spice/tdc_backend.sp | five head cells, closing cell, ten gated cells, nine latches |
| tdc_front | spice/tdc_front.sp | START and STOP flip-flops cleared in the clock-low phase, STOP delayed by five gated cells and a closing cell under the load of cell 1 |
| tdc_bias | spice/tdc_bias.sp | 20 uA reference, 5-bit segmented trim DAC, range diodes for VBN and VBP, VBT for the amplifiers |
| tdc_ringdiv | spice/tdc_ringdiv.sp | glitch-free clock gate and divide-by-4 of kit flip-flops |
| tdc_core | spice/tdc_core.sp | the analog top that wires the five cells (included by the benches) |

The gated cell (`tdc_cell`) is one current-starved inverter whose enable switch sits between
the inverter device and the starve device, so the starve gates stay on VBN and VBP. Weak clamps
set the inner node on the side that fires next during the reset. Each line's switches hang on
one enable driver pair (`tdc_enable`). The closing cell (`tdc_close`) has a line front and a
ring front, each a whole stack with starve devices of its own. In ring mode pass gates hold
both line-front inverter devices off, so no node of the idle front joins the output and the ring
runs within 1.5 % of the line at every corner and range (CI run of commit 7755da2). A held line
does not yet continue where it stopped: the switches' channel charge pushes partly switched
outputs on at the stop and back at the restart, so residue minus stop position spreads over
about 0.4 cell (`hold` bench, review W4, doc/failures.md).

The trim DAC has four segments picked by TRIM4 and TRIM3, and its low three bits add a step that
grows with the segment, so each code moves the current by a near-constant ratio (5 to 10 %)
over a span of about 7. The coarse range adds a fixed base. The bias takes about 0.26 mW at tt
fine.

The time amplifier (`tdc_ta`, `tdc_comp`) takes every current from VBT, a self-cascoded mirror
of the trimmed sum divided by eight in both ranges, because its mirrors run all the time and set
most of its supply current (about 29 uA at tt, fine, code 16, from the ta bench's transient). Its
main and replica capacitors rest on a precharge level until RESEN. The main one takes two charge
units from the reset until a window that closes three always-enabled cells after the selected
tap fires, and from the reset each capacitor is discharged by one sink unit until its own
comparator trips. The output runs from the replica's trip to the main one's, which is twice the
window, so both comparator delays cancel. Each comparator has a load diode of its own, and its
output node is precharged in the reset and pulled down at the trip with no PMOS against it, so
it trips 0.9 to 1.7 ns after RESEN (block bench) where it took 1.8 to 3.3 ns. A tripped
capacitor is returned to the precharge level and held until the next conversion, so the stage
has one operating point. The amplifier holds 40 devices of its own, 12 transistors in its two
comparators, 8 kit gates and 3 gated cells (63 when each kit gate and cell counts as one).

## Where this circuit departs from the plan

- The bias has a third output, VBT, for the time amplifiers. The fine cells run close to their
  speed limit, so their delay is not inverse to the starve current, and the amplifiers need a
  current that is (one unit carries an eighth of the trimmed sum in both ranges).
- A gated cell's enable switch sits between the inverter and the starve device, so the starve
  gates stay on VBN and VBP and no gating charge is drawn from the bias.
- The reset pulse starts one delay gate after the phase rises, so START is accepted from
  1.5 ns after CLK rises. t_dec is one delay gate of the reset pulse's kind with an and2 and an
  or2, 0.44 ns at fast and 0.75 ns at slow against the plan's 0.4 ns.
- CI judges calibration with the controller's RTL in Verilator against the ring periods swept on
  transistors at the corner, a model of the closed loop, because the closed loop on transistors
  takes one to two CPU-hours. `make cal` runs the closed loop as a record.
- d_cosim does not run the logic at the operating point, so a converter run starts at code 0
  and the preloaded code reaches the trim pins a few picoseconds later. The bench clock starts
  60 ns after the start, and the ramp prints the bias levels at its first and last conversion.
  The line bench's bias settles in 55.8 ns at tt fine with one line as its load; under the whole
  converter it settles several times more slowly, so the first conversions see a moving bias.
- The controller keeps a trim bit while the count is at most 111, the nominal count, in the
  fine range, and at most 114 in the coarse range. The plan set 114 in both. Near the top codes
  the fine ring's period moves only 0.35 to 0.8 % a code, so three counts above nominal span up
  to five codes (doc/failures.md, Crossed corners). Over the swept ring periods of every corner
  and crossing, with every count phase, the fine search ends between 0.8 % fast and one step
  plus 0.1 % slow of the target period, and the coarse search between 3.4 % fast and one step
  less 2.6 % slow, each within one code of the best code. The largest steps there are 3.0 %
  (fine) and 5.4 % (coarse).
- The ramp's 16 intervals run in two transients beside the end cases, because a converter cycle
  costs about 1.6 CPU-minutes in the run above (doc/failures.md).

## Using it

The tools the project needs are on the machine image: ngspice 45 with d_cosim, Verilator,
Yosys, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command; only
`SIGNOFF PASS`, its last line, is a sign-off. The Python packages are installed with

    python3 -m pip install numpy pytest

Then, from the project's root:

| Command | What it runs | Cost |
|---|---|---|
| `make test` | unit tests of the measurement scripts and the logic | about 2 minutes |
| `make check` | the tests, `signoff run` on both configurations, and the open items: what CI runs | about 45 minutes wall on 8 cores (commit a42fc96) |
| `make run` | three intervals converted at tt (`COARSE=1` for the coarse range), each in a run of its own, printing their codes | about 25 minutes wall on 3 cores |
| `make hold` | a line stopped at 22 positions over five cells and restarted, both ranges | about 15 CPU-minutes |
| `make accuracy` | the ta, trim and stage benches against trap at reltol 1e-5 with a 1 ps cap, into doc/accuracy.md | several CPU-hours |
| `make accuracy-converter` | six converter cycles under five option sets against the same reference | about 3 CPU-hours |
| `make ta-block` | the amplifier alone on its block bench | a few CPU-minutes |
| `make front` | the front end's STOP delay against stage 1's effective head, both ranges | about 2 CPU-minutes a range |
| `make stage-table` | the stage bench at one corner in both ranges, its points into doc/stage_transfer.md | about 100 CPU-minutes, 30 minutes wall on 8 cores |
| `make cal` | the closed calibration loop on transistors at slow and fast, both ranges | one to two CPU-hours a run |
| `make ramp-corners` | the ramp at slow and fast, both ranges | about two CPU-hours a run |
| `make ramp-fast-fine` | the ramp at fast, fine range, at the trim's code, printing its codes and falling steps | about 19 minutes wall on 3 cores |
| `make crossed` | each block's shortest bench (line, front, ta_block, ta, hold, trim, cal) at the eight crossings of records/crossed.toml, both ranges, `JOBS` runs side by side, into doc/crossed_corners.md | about an hour wall on 8 cores |

`CORNER` (default tt) and `COARSE` (default 0) select where the one-corner targets run.
