# Design failures

Each entry is a failure met while building the first circuit, with its cause and the fix or the
reason it stands. Figures name the bench and say schematic or model.

## The fine cell cannot reach 40 ps at the slow corner

The fine range needs at most 36 ps a cell at trim code 31 at the slow corner (ss, 1.08 V, -20 C),
and at least 48 ps at code 0 at the fast corner. We recorded three attempts with the line bench
(ten loaded cells, schematic):

| Attempt | Cell and bias | tt code 0 / 16 / 31 (ps) | slow code 31 (ps) | fast code 0 (ps) |
|---|---|---|---|---|
| 1 | gate switch between inverter and starve device, fine diode 0.5 um | 55.0 / 51.7 / 49.5 | not run | not run |
| 2 | fine diode 0.15 um | 42.9 / 41.7 / 41.0 | 64.8 | 31.4 |
| 3 | weak fine diode (0.15/0.4 um), starve devices near full drive | 40.0 / 39.6 / 39.5 | 62.9 | 28.8 |

The floor is the process, not the starving. A plain inverter of the cell's size at fan-out one,
with no gating and no starve device, was 40 to 44 ps at the slow corner in the same bench. Any
gated cell adds a series device to that, so 36 ps is out of reach on sg13_lv at 1.08 V and -20 C.
The same starving that sets the delay gives the trim its range, so near full drive the trim
moves the fine delay by only 5 %.

We kept the cell that centres the typical corner: a fine diode of 0.5 um (41.2 / 40.0 / 39.2 ps
at tt, 60.1 ps at slow code 31, 30.5 ps at fast code 0). lsb_fine is pending at the slow and
fast corners with these figures.

## Wide single-finger devices in the PSP models

A diode-connected sg13_lv_pmos of 52 um in one finger needed more gate drive than one of 8 um at
the same current, and the coarse range responded backwards to its diode width. Every device
wider than about 8 um is now split into fingers of at most 4 um (ng), which is also how it
will be drawn.

## Range switches in series with the diodes

The coarse range first switched the added diode width with a PMOS in the drain path, whose gate
drive was only VBP. Its drop moved VBP by tens of millivolts. The switches now sit at the
sources of the added devices, with full gate drive.

## Line enables slower than the reset

The first stage drove fifteen switch gates from a two-input gate, and its enable fell 0.5 ns
after RESUME ended. The reset pulse overlapped enabled cells and could not set the rest levels.
The enable now has a tapered driver, and the reset starts one delay gate after the phase rises.

## A line cell remembers its last transition

The coarse ring of stage 1 ran 9 % faster per stage than the line of the same stage timed
after a long rest (trim bench at tt, 149 ps against 163 ps at code 16). A line bench that fed
edges every 2.7 ns gave 139 ps against 169 ps for an isolated edge, so the delay depends on the
time since the cell last switched. The inner nodes of the three-high stacks settle through
starved devices, slowly in the coarse range. In the fine range the closing cell's second front
makes the ring 6.5 % slow instead. The trim search and the controller's count targets now aim
the ring at the ratio measured at tt (1.065 fine, 0.91 coarse). The ring-against-line row stays
open, because the ratio moves with code and corner.

## The first time amplifier missed its gain in the fine range

The first amplifier switched its charge cascode from a CHG pulse made by kit gates. Residues of
one or two fine cells (40 to 80 ps) were passed as runts, so the gain read 1.78 at tt fine,
although its static mirror ratio was 1.99. Its offset of 15 to 22 cells also differed between
the ranges, so no head length could cancel it. The amplifier was reworked with level-driven
series steering switches and a replica comparator that starts the output pulse. On its own
bench the rework gave a gain of 2.9 in the fine range and did not work in the coarse range,
where both comparators take a quarter of the current and the replica trips 4.4 ns late. Inside
the stage it gives no output pulse when the residue is zero (ta bench at tt, fine: residues of
4.5 to 6.2 cells give outputs of about 20 cells, a zero residue gives none). Both faults stand.
The review of the changed plan proposes timing the offset with matched cells instead of a
voltage step (doc/design_review.rst, C2).

## The stage's operating point fails at the slow corner

At ss, 1.08 V and -20 C ngspice finds no operating point for tdc_stage with its bias, through
gmin and source stepping, with or without the amplifier. The trim and ta benches therefore
fail at the slow corner, and their rows are open there. The line bench, whose cells are
enabled at the start, converges. A defined start of the line (enabled, input low) before the
reset is the likely cure and is not built yet.

## Whole-converter runs past their time limit

The first whole sign-off stopped both ramp runs at signoff's default 30 minutes, because a
whole-converter transient at a 20 ps step takes about 35 CPU-minutes. The ramp bench now runs
at a 50 ps step with a 60-minute limit, and CI runs it at the typical corner only.

## Calibration

### The closed loop does not fit a CI run

The cal bench first ran stage 1, the bias, the ring divider and the controller in d_cosim
from reset until the selected range was held, 0.95 us of ringing (fine) or 2.1 us (coarse).
The stage's ring costs about 5.5 CPU-seconds a nanosecond in the fine range and 3 in the
coarse range at the fast corner, because the matrix load of the PSP devices dominates and the
ring's own edges set every timepoint. The loop deck at fast fine took 549 CPU-seconds for its
first 100 ns, of which 60 ns ran the ring at about 6.2 CPU-seconds a nanosecond. The whole
fine loop therefore needs about 100 CPU-minutes and the coarse loop about two hours. CI runs
the controller's RTL in Verilator against the ring periods swept on transistors in the same
run instead, and prints `cal_model = 1`. The closed loop stays a record (`make cal`).

### A sweep of full runs from each code's operating point

The first sweep ran every code from its operating point for three settling and three timed
laps, 32 runs of about 27 CPU-seconds at fast fine, over 14 minutes in all. A fine ring that
starts cold is steady from its second lap (597.8, 598.2, 598.2, 598.4 ps at code 0), so the fine
sweep now times only the second lap and ends each run a third of a lap after the code before
reached its third edge.

### A coarse ring that starts cold runs fast for ten laps

At fast coarse, code 0, the ring's laps were 2269, 1624, 1708, 1758, 1789, 1805, 1816, 1820
and 1827 ps. Enabling the line pulls VBP down by 7.5 mV (1.0513 to 1.0439 V), and with the
coarse starve devices near threshold that is a 12 % faster ring, which recovers over about
20 ns. A short run from each code's operating point would read the coarse periods up to 11 %
short. The coarse sweep therefore starts the ring once for every 16 codes, lets it settle for
eleven laps and steps the code while it runs, timing the last lap of each code.

A code step settles with the bias's time constant of about 6 ns (code 0 to 1: 1827.7, 1826.5,
1823.0, 1820.0 ps), and at a carry (7 to 8, 23 to 24) the DAC overshoots for about four laps.
With eight cold laps and 2.5 laps a code, code 1 read slower than code 0 (1819.5 against
1815.2 ps), so the sweep's best code was 1 where the settled ring gives 0. Each code now holds
two laps plus half a lap for every further bit that changes, after eleven cold laps. Code 0
then reads 1827.4 ps, but the code after a carry still reads up to one code slow (code 8 at
1702.1 ps, code 9 at 1710.1 ps). The controller in the loop waits 80 ns, so it does not see
this. Settling every code fully would take about 26 CPU-minutes a run.

### No operating point at the slow corner

The cal bench fails at slow in both ranges, because the stage with its bias has no operating
point there (transient solution failed after gmin stepping, see the stage's entry above). It
prints no figures, so both cal rows are not measured at slow.
