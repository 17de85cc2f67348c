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
fast corners with these figures then.

The limit is the supply, not only the slow transistors. Stage 1's ring and the line at code 31,
run at 1.08 V on typical transistors outside the benches here, show that code 31 also leaves the
fine cell slower than 40 ps, at both ends of the temperature range, so the fine LSB is met only
at the configuration's tt and fast corners (1.2 V and 1.32 V). The coarse range has its target
inside the trim span, or within the row at code 31, at every crossing of supply, temperature and
transistors.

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

The held capacitors cured this for the rebuilt amplifier. With the amplifier of the supply-power
fix (a third of the sum, comparators on a shared reference, capacitors returned to VP), the ta
bench's transient operating point fails again at the slow corner in both ranges ('timestep too
small') in the tdc_stage configuration, which solves without KLU, while the same bench converges
with KLU in the tdc configuration (clean-clone run of commit 7784337). The stage's operating
point is marginal there and stays open.

The tdc_stage configuration now solves with KLU, as the tdc configuration does. With KLU the ta
bench's operating point converges at the slow corner in the fine range in that configuration and
the bench gives a figure (ta_gain -3.8e-5, the amplifier failure listed for ta_gain; `signoff
sim` of the ta bench with signoff/tdc_stage.toml and KLU, slow, fine, schematic). The coarse
range was not run there outside CI.

## Whole-converter runs past their time limit

The first whole sign-off stopped both ramp runs at signoff's default 30 minutes, because a
whole-converter transient at a 20 ps step takes about 35 CPU-minutes. The ramp bench now runs
at a 50 ps step with a 60-minute limit, and CI runs it at the typical corner only.

## Gated cell rework: speed, trim and memory

These notes cover the rework of tdc_cell, tdc_close and tdc_bias. Figures are from the schematic.
Scratch figures come from plain decks of ten loaded cells driven like the line bench, with the
starve gates on ideal diodes (NMOS 1u/0.13u, PMOS 2u/0.13u) carrying a swept current. Sizes are
NMOS inverter / switch / starve, each PMOS twice its NMOS.

### Attempts on the fine cell

| Attempt | Sizes (um) | Fully on, slow (ps) | What it showed |
|---|---|---|---|
| 1 | 2 / 8 / 16, no dummies (first circuit) | 55.8 | line bench at slow: 64.1 / 62.3 / 61.2 ps at codes 0 / 16 / 31. Coarse memory 9.3 % (tt, code 16) |
| 2 | 4 / 24 / 24, switch dummies | 45.8 | at tt the delay hardly follows the current: 72 ps at 1 uA/um, 65 at 2, 50 at 8, 37 at 32. At 0.25 uA/um it is still 82 ps, so 160 ps is out of reach |
| 3 | 4 / 36 / 36, switch dummies | 42.7 | faster still, with more inner capacitance than attempt 2 |
| 4 | 4 / 12 / 8, switch dummies | not run (37.7 at tt) | follows the current (415 ps at 2 uA/um, 140 ps at 8), but too slow for 40 ps at tt |
| 5, kept | 4 / 16 / 16, switch dummies | 54.9 (with the 2/4 um resets) | 191, 132, 97, 57, 46, 39, 36 ps at 1, 2, 4, 16, 32, 64, 128 uA/um at tt. Line bench: 59.8 ps at code 31 at slow, 36.2 ps at code 0 at fast |

The inner nodes of a three-high stack (starve drain, switch channel and junctions, inverter
source) are several times the output load once the switch and starve are wide enough for speed.
When the inverter device turns on, the output shares its charge with them at once, so its delay
is set by the inverter device and the inner capacitance, not by the starve current. Attempt 2
is the fastest cell that still gives a delay, but its trim moves the fine delay only as the
current to the power -0.2, and it cannot reach the coarse delay at all. Attempt 5 is the widest
stack whose coarse delay follows the current; its fine delay is share-assisted at high codes.
36 ps at code 31 at the slow corner stays out of reach, and so does 40 ps at the fast corner at
code 0 with one DAC span for both corners (tt needs about four times the current of fast).

A variant with the starve device next to the output and the inverter device at the rail was
also tried (4 / 8 / 4). Its starve device sees the drop of the switch and inverter in its
source, so the current fell far below the mirror's (357 ps at 128 uA/um at tt). Dropped.

### Switch charge injection was the line's memory

Turning the switches on draws their channel charge from the inner nodes and, through the
conducting inverter device, from the resting output. The first cell's resting outputs dropped
by 0.2 V at enable in the coarse range and recovered through the starve current over 2 to 3 ns,
which is the memory of finding T9 (9.3 % between launches 0.3 and 5 ns after the enable, tt,
coarse, code 16). Each switch now has two half-width dummies, one on each of its nodes, driven
by the opposite enable. The same cell then gave 1.5 %, and its settled coarse delay fell from 170
to 108 ps, which showed that the first circuit's coarse delay had rested on the injected charge.

### Memory left by the enable itself

With dummies on the enable nets, the coarse memory was still 6.5 % (line bench, tt, code 16,
launch 0.3 ns after the enable's source edge). Two causes were found. ENB leads EN by one driver
stage, so the NMOS dummies let go of their charge before the NMOS switch took it; the inner node
dipped below ground, the starve device refilled it from the rail, and what was left after EN
settled recovered at the starve current. And the node between inverter and switch floated at
its level from before the reset. The cell now drives its dummies through a local inverter of
the other enable, so each switch always moves first, and the reset clamps that node on the side
that fires next (RP and RN, inverted in the cell, select the side). A matched or doubled enable
driver alone changed little (5.7 % and 4.3 %).

The enable drivers set how soon a line may fire. The x16 drivers with the dummies on EN and ENB
took about 0.45 ns to switch 15 cells, and stage 1's line, whose cells 2 to 8 fire 7 to 13 cells
after the enable, read 52 ps at code 31 at tt while the line bench read 36 ps (trim bench, fine,
ring against line -25 %). The dummies now load only their local inverters, the stage drives EN
and ENB with two x16 drivers each, and the closing cell's line front has a buffer of its own.
The line bench counts its launch delays from the EN net's crossing rather than from its source.

### The coarse ring runs ahead of the line

A share-assisted cell does not finish its swing within 9 Td at coarse currents: after the fast
share the output creeps to the rail on the starve current. The ring fires each cell again
before that, from a partial swing, so it runs faster than a line that starts from the rails.
Trim bench at tt, coarse, code 0: the ring gave 130 ps a stage (count 141 against 114) while the
line bench gave 204 ps. Scratch rings of nine cells on ideal diodes against lines of the same
cells, tt:

| Cell (um) | Current (uA/um) | Line (ps) | Ring (ps) | Ring against line |
|---|---|---|---|---|
| 4 / 16 / 16 | 32 | 46.1 | 46.7 | +1 % |
| 4 / 16 / 16 | 2 | 131.7 | 72.8 | -45 % |
| 4 / 16 / 12 | 4 | 117.1 | 77.5 | -34 % |
| 4 / 12 / 8 | 8 | 139.9 | 135.6 | -3 % |

Only a stack whose inner nodes stay near the output load (4 / 12 / 8 or smaller) keeps the
coarse ring on the line, and that stack is 37.7 ps fully on at tt, too slow for the fine range.
No symmetric three-high cell of one size was found that serves both ranges. The kept cell
serves the fine range; the coarse ring-against-line row stays open with this figure.

With the cell of the supply-power fix below (2 / 8 / 16 um, inner-node clamps, no dummies), the
ring runs behind the line instead: +6.0 to +7.4 % in the fine range and +8.3 % (slow), +13.5 %
(tt) and +16.2 % (fast) in the coarse range (trim bench, schematic). The line's cells start from
inner nodes clamped to the rail of the side that fires, so their first edge is helped by charge
sharing, while a ring cell's inner node has drifted since its last edge. A clamp level that the
ring also sees, or none, is the next thing to try.

### The reset pulse against the wider cell

In stage 1 the rest levels were not reached within the 0.3 ns reset. A cell whose inverter
device conducts during the reset (the first head cell, whose input is tied high, and any cell
whose input is still on its way) must charge the node behind that device as well as its output,
and the wider stack with its dummies made that node several times the output. With 0.5 um reset
devices the first head cell reached 0.3 V instead of 1.2 V and the line never crossed mid-rail
after the enable (trim bench timing deck, tt, both ranges). The first inner-node clamps (0.3 um)
made it worse by fighting the reset through the conducting inverter. The resets are now 2 um
(NMOS) and 4 um (PMOS) and the clamps 0.15/0.3 um, and the line fires, but the resting outputs
still sit 0.1 to 0.35 V off the rails at the end of the pulse (tt, fine, code 31). A longer reset
pulse belongs to the window timing, which this rework did not change.

### Trim span and range ratio

The DAC is now I0 (1 + code/13), a span of 3.38, from a 13-unit base and binary bits of one
unit. The fine diode was set at tt and the coarse diode from the line bench at slow. The fine
range still cannot be covered by one span: 40 ps needs about code 28 at tt, lies below code 0 at
fast (36.2 ps at code 0) and beyond code 31 at slow (59.8 ps). Tt needs about four times the
current of fast, because the share-assisted cell follows the current only weakly near 40 ps.

In the coarse range a 16 um coarse diode left the slow corner at 218 ps at code 31; at 10 um
(line bench, code 0 / 16 / 31) tt gives 198 / 129 / 105 ps, so 160 ps near code 7, and slow
338 / 219 / 174 ps, still beyond code 31. Slow to fast spans about 3.3 in current, so a span of
3.38 leaves no spare codes, and the coarse range misses the two-code margin as well.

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

### A sweep file with time standing still

In the clean-clone CI run of commit 7c93444 the cal bench failed at fast coarse: its sweep at
code 16 took femtosecond steps near 181 ns, and wrdata's default nine digits printed two of them
as the same time, which the waveform reader rejects as time that does not increase. The benches'
.spiceinit now sets fifteen digits (tdc/bench.py). With it the cal bench ran to the end at slow
and fast in both ranges in the clean-clone CI run of commit 34b4421 (code error 0, 5 steps).

### No operating point at the slow corner

The cal bench fails at slow in both ranges, because the stage with its bias has no operating
point there (transient solution failed after gmin stepping, see the stage's entry above). It
prints no figures, so both cal rows are not measured at slow.

## Time amplifier rebuild

The rebuilt amplifier steers a PMOS charge current (two units) onto the capacitor with a
saturated switch pair referred to VON, so the units' drain T keeps its level. Both sinks (one
NMOS unit each, behind a static cascode on VNC) run from RESEN until their own comparator trips,
so the main capacitor nets I/2 upwards while it charges and the output is exactly 2 x the charge
window. The window opens on RESEN and closes three always-enabled gated cells after
DONE = RESEN AND FIRED, so a zero residue still gives 6 Td of output. While RESEN is low both
capacitors sit on VP; a tripped capacitor is held on VSS. The attempts below were run on the
block bench (benches/ta_block.sp) at tt, fine range, schematic, unless named otherwise.

- Wide charge switches (12/0.3 um) put 30 fF on each switch gate. Their edges took 200 ps and
  kicked VON by 40 to 50 mV, and a zero-residue window (120 ps) never opened the capacitor
  switch fully: the output was 20 to 90 ps for every residue (gain 0.36). Switches of 4/0.13 um
  (later 4/0.18 um) fixed it.
- A 2 um NMOS precharge switch at VP = 0.445 VDD had too little gate drive to settle within
  the 0.35 ns reset, and its charge at turn-off (about 3 fC, 55 mV) left both capacitors below
  VTH, so both comparators tripped before the charge. The capacitors are now precharged for the
  whole window through an NMOS and PMOS pair, at VP = 0.405 VDD and VTH = 0.36 VDD.
- Sinks switched off at their drain collapsed the long (24/6 um) sink into triode. At turn-on
  the switch drew 100 to 125 uA for 150 ps to refill the sink's channel, and both capacitors
  fell at 1.7 mV/ps instead of 0.47 mV/ps. Each sink now runs continuously into a dump switch
  behind a static cascode, and the switch node follows the capacitor through the charge and the
  discharge, so it adds to both slopes alike.
- With both capacitors floating once held, ngspice found no operating point for the block at
  the slow corner (NaN after source stepping). A 1 Gohm leak to VP cured it, which showed the
  cause. The capacitors are now held on VP while RESEN is low and on VSS after their trip, and
  the stage with its bias then has an operating point at the slow corner.
- NMOS dummies with drain and source both on the capacitor stopped the transient with
  'timestep too small' at an unrelated source edge (gear, reltol 1e-4). The PMOS half of the
  precharge pair takes back the NMOS charge instead.
- The window cells first copied the next stage's head (first cell fired by its own enable,
  DONE). The held inner node of the first cell floated to 1.43 V and the transient stopped with
  'timestep too small'. On the line's own enables the cells ran 276 ps each in the coarse range
  when fired just after RESUME (finding T9), which would make the offset depend on the residue.
  The cells are now always enabled, so their history is the same at every residue.
- The dump switch closed 70 ps before the capacitor switch opened, T rose by 100 mV, and that
  charge leaked onto the capacitor through the window: 62 uA instead of the static 55.6 uA, and
  a gain of 2.09 to 2.13. The capacitor switch now takes buffered RESEN one gate ahead of the
  dump switch (make before break); the block gain became 2.05.
- In the stage (ta bench, tt, fine, schematic) the select path (tap buffer, nor2, or3) and the
  and2 that makes RESEN add about 110 ps to every residue that reaches the amplifier, so residues
  between zero and about 2.7 Td (fine) cannot be produced: a tap passed before RESUME gives zero
  and a line stopped just short of tap 8 gives about 2.7 Td. The bench therefore spans zero and
  2.7 to 9 Td in the fine range. The stage gain read 2.16 with the zero-residue points and about
  2.09 without them, and the zero-residue output (3.5 Td) sits about one cell below the line
  through the other residues.
- In the coarse range (ta bench, tt, schematic) the replica trips 2.5 ns after RESEN and the
  main pulse runs into the next window, so the zero-residue windows give no pulse and the gain
  reads 0.90. Both comparators take the quarter current of the coarse range, and their PMOS
  input pair at VTH = 0.36 VDD leaves the tail about 0.1 to 0.2 V, so each trip takes about
  1 ns (fine) to 2 ns (coarse) after the step. At the slow corner (fine) the start is 1.5 ns
  after RESEN and the largest residue again runs past the half period. The comparator needs a
  range-independent, faster bias and more headroom before the coarse range can work.
- At the slow corner in the coarse range the untrimmed line (mid code) runs about 290 ps a cell
  and its head takes 1.9 ns, so a pulse launched 1.5 ns into the window reaches only tap 3
  before the window closes and the ta bench cannot place its stops there.

### The comparator on the amplifier's bias

The comparators took their tail from PG, so in the coarse range they ran on the quarter
current, and each trip came 0.7 to 0.9 ns after the capacitor crossed VTH. They are now one PMOS
on the capacitor against an NMOS mirror of a shared reference branch whose PMOS sits on VTH, with
a keeper, a reset and a skewed output inverter (six devices each). Their delay is 424 ps (main)
and 433 ps (replica) at tt fine on the block bench, the same in both ranges. Figures are from the block bench and the ta bench, tt, schematic.

- VP drooped 110 mV over seven windows on the block bench. Tripped capacitors were clamped to
  VSS, so each took about 50 fC from VP a conversion against a 19 kohm divider. VTH followed VP
  into the sinks' triode region, where the discharge slowed from 0.34 to 0.12 mV/ps, which was
  most of the old comparator's delay. Tripped capacitors now return to VP, and VTH has a divider
  of its own.
- A first pseudo-differential stage (PMOS 0.5/0.5 um, mirror 1/1 um) was slew limited, 0.8 ns
  in fine and 1.1 ns in coarse. A 1/0.5 um input and an output inverter skewed to trip near the
  mirror's balance level fixed it.
- With VTH alone at 0.36 VDD and the clamps to VP, the step shrank to 14 mV, and the main
  capacitor fell below VTH before its charge switch opened. VTH is now near 0.33 VDD, a step of
  about 5 Td.
- An NMOS-input comparator on an NMOS reference was faster at tt, but at the slow corner an NMOS
  at a 0.39 V gate carries about 1 uA/um, and it took 1.7 to 2.6 ns or did not trip.

The ta bench (tt, schematic) then gave 2.076 (fine, offset -0.24 cells, met) and 1.858 (coarse).
The three nonzero fine residues fit a gain of 1.99, and the zero-residue points sit about 0.4 Td
below that line. In the coarse range the charge switch still never opens in a zero-residue
window: GA is pulled to VON through two 1/0.13 um NMOS, and at the quarter current VON is 0.55 V,
so GA falls only to 0.83 V before the window closes, where the switch needs about 0.68 V.

### The select delay inside every residue

A ta bench run of commit dbc80db with the taps, the latches and the amplifier's nodes saved (tt,
fine, schematic) showed why the converter returned only codes 23, 39 and 55. RESEN was the and2
of RESUME and EN, 93 ps after EN, while FIRED left the selected tap through its tap buffer, a
nor2 or nor3 and an or3, 137 ps after the tap. Every residue that reached the amplifier was
therefore about 2.4 Td longer than the line's own (p - x) Td, and the next stage saw about five
cells more than 2 (p - x), so stage 2 decided 10 at nearly every interval. RESEN now leaves
through a replica of the selected path (an inverter on ENB for the held cell's restart, a
tap-sized inverter, a nor3 with the tap on pin C, an or3 and an and2 on RESUME), and FIRED passes
the same and2, so the select delay sits in both edges of the residue. The three select gates
are now all nor3 with the tap on pin C; the nor2 and nor3 paths had differed by one stack.

### Charge switch drivers

GA was a NAND pulled to VON through two 4 um NMOS in series. RB's rise kicked GA to 1.42 V
through their gate overlap, and GA reached the switch's level about 300 ps after RESEN, after a
zero-residue window had started to close (block bench, tt, fine: residues 0, 0.1 and 0.3 Td gave
5.4, 5.3 and 4.8 Td of output, and the output fell as the residue grew). Full-rail and2 and or2
gates now make the window, and one inverter a side referred to VON moves each switch gate
through a single NMOS: outputs within 0.25 Td of their fitted line from 0 to 4.5 Td. Inverters
of 6/2 um instead of 2/1 um lowered the fitted gain to 1.82 (kept 2/1 um).

### The sink's output resistance

A DC sweep of the main capacitor's node with the window open and closed (operating point, tt,
fine) gave a charge current 2.00 times the sink's at 0.40 V but 1.97 times at 0.48 V: the sink's
cascode (2/0.2 um) had too little gain over a sink near triode, about 0.6 to 0.8 Mohm. Cascodes
of 4/0.5 um give about 8 Mohm, and the ratio is 1.98 to 2.00 from 0.40 to 0.66 V.

### Drift from window to window on the block bench

The block bench's residues rise over its run. With the same amplifier, that order fitted a gain
of 1.93 and the reverse order 2.02 (tt, fine): the output drifts by about -0.05 Td a window while
VON settles (0.487 to 0.505 V over eight windows, as the drivers pull their gates into it). The
slope without the drift is about 1.975. A converter that runs continuously sees VON settled; a
bench that runs a few windows in order reads the drift as gain.

### The window's fixed part against the head

A charge window closed three always-enabled cells after DONE gave a zero-residue output of 4.4
to 4.7 Td (fine) and 2.8 to 2.9 Td (coarse) on the block bench at tt: the drivers open the
window later than they close it, and in the coarse range the always-enabled cells take 100 ps
each at code 16, against 123 ps for the line's gated cells. The window now closes four cells
after DONE (block bench: 4.5 to 4.9 Td fine, 4.0 to 4.1 Td coarse; ta bench in the stage: 4.2
to 4.3 Td fine, 5.4 Td coarse). Lines of three head cells and the closing cell were tried
against it and given up once the held edge's late restart (below) was measured, because that
restart adds about 2 Td (fine) to every output, and the five head cells fit the sum.

### A held edge jumps at the stop and at the restart

Seven stops near tap 8 in one run (ta bench deck, tt, schematic) timed the residue against the
held levels of the taps. In the fine range a stop that leaves cell 8's output at 0.47 V, just
short of its tap's threshold, still gave a residue of 1.1 Td, and one step further (0.63 V)
gave zero, so no residue between 0 and about 1 Td reaches the amplifier. In the coarse range
cell 8 held at 0.53 V gave 2.2 Td (270 ps). The converter's offset after stage 1 is then about
2 x 1.0 + 4.3 - 6 = +0.3 cells in the fine range and 2 x 2.2 + 5.4 - 6 = +3.8 cells in the
coarse range.

`make hold` (benches/hold.py, records/hold.toml) now measures this on its own: a line of 15
cells on the stage's enable driver pair (buf_4, then buf_16 for EN and inv_16 for ENB), trim
code 16, stopped at 21 positions a quarter cell apart, held for 3 ns and restarted, with trap
at reltol 1e-5. The dead zone is the smallest residue of a stop whose tap had not fired before
the restart (a quarter cell or less when the edge continues where it stopped); the slopes are
residue against stop position between neighbouring stops (1 when it does).

| Cell (NMOS switch / PMOS switch, dummies) | Range | Td (ps) | Dead zone (cells) | Slope, least / greatest |
|---|---|---|---|---|
| kept: 8 / 16 um, none | fine | 40.3 | 1.15 | 0.33 / 2.00 |
| kept | coarse | 122.3 | 1.91 | 0.11 / 2.26 |
| 8 / 16 um, half-width dummies on both nodes of each switch | fine | 40.0 | 0.23 | 0.27 / 2.79 |
| the same | coarse | 94.6 | 0.25 | 0.65 / 1.75 |
| 4 / 8 um, 2 / 4 um dummies on both nodes | fine | 45.6 | 0.17 | 0.37 / 2.23 |
| the same | coarse | 129.8 | 0.33 | 0.61 / 1.38 |

(`signoff sim records/hold.toml hold`, tt, schematic; the variants ran on copies of
spice/tdc_cell.sp with only the switches and dummies changed.)

The cause is the switches' channel charge. A plain deck of the same line on two driver pairs
(tt, coarse, code 16, stop about two cells before tap 8, node voltages saved) shows it: at the stop, ENB rising
lifted the PMOS stack node of cell 7 to 1.47 V and EN falling pulled cell 8's NMOS node to
-0.11 V, and every partly switched output moved on (cell 7's falling output from 1.21 to 0.42 V
within 100 ps). At the restart it ran the other way: EN rising lifted cell 8's NMOS nodes to 0.32
and 0.33 V (from 0 and 0.12 V) and ENB falling pulled its PMOS starve node from 1.20 to 0.86 V, and the partly
switched outputs stepped back (cell 6's from 1.06 to 0.93 V) until the starve current had
recharged the stack. A tap that the stop pushes over its threshold stays over it; one left just
short is held back at the restart by about a cell. The node voltages do not bear out the earlier
guess (the inverter-side node sharing its charge with the held output) as the main part. Dummy devices whose
gates move the other way return the charge and close the dead zone in both ranges, which
confirms the cause.

The same runs show where the error sits. Tap 12, four cells on, crossed exactly 4.00 cells
after tap 8 for every stop that restarted tap 8, so the edge runs at its normal speed once the
line has restarted, and the error is made in the cells that were switching when the line
stopped. For the stops within about a cell of tap 8, tap 8 fired during the hold, while tap 12
still crossed 5.0 to 4.4 cells after the restart, in line with the stops farther back: the
stop pushes cell 8's output over its threshold, but the edge that the line carries on with is
still about a cell short of it (kept cell, fine, the run of the table above).
The inner-node clamps are not part of it: the kept cell with both clamps taken out gave the same
figures (fine, tt: dead zone 1.16 cells, slopes 0.33 to 1.98; `signoff sim records/hold.toml
hold` on a copy).

The ta bench on the cell with half-width dummies (`signoff sim signoff/tdc.toml ta` on the same
copy, tt, schematic) reached the amplifier with residues of 0 and 0.78 to 4.24 Td in the fine
range (gain 2.007; the kept cell's run gave 0 and 1.08 to 4.48 Td) and 0 and 1.48 to 3.19 Td in
the coarse range (gain 1.667 against 1.560; the non-zero residues alone fit a slope of 1.86, so
the coarse amplifier still misses its gain with the dead zone closed).

Neither variant is adopted. Both dummies add the switches' gate charge again: a stage cycle of a
16-cell line (plain deck as in the supply-power section below, tt, fine, code 16) took 5.07 pJ
against 3.23 pJ for the kept cell, about 0.6 mW more for the converter if scaled as in that
section (2.0 mW for 5.7 pJ a stage cycle), with the supply power already over its limit in the fine range. Half-width
switches with dummies of half their width cost 3.51 pJ, but at tt, fine, code 31 the cell slows from
39.0 to 44.3 ps (plain deck), and 43.5 ps with the fine diode narrowed from 0.42 to 0.30 um for
more current, because the cell is at its speed limit there: the fine LSB would be 5.5 ps at tt.
The cell's speed, the hold and the supply power pull against each other here, which is a
question for the plan (the architecture's section on the gated cell asks for a small inner node,
not for compensated switches).

The fine range also shows a staircase of period two cells (slopes 0.27 to 2.79 with the
dummies) whose cause is not found yet. The enable edges are slow against a fine cell: ENB, on one
inv_16 for the 15 PMOS switches, takes 122 ps from 10 to 90 % at the stop and 116 ps at the
restart, EN 57 and 79 ps, and the two cross mid-rail within 9 to 21 ps of each other (plain
deck, tt, fine, code 31). The slow edges are not the cause: the kept cell on a buf_8 driving two
buf_16 for EN and four inv_16 for ENB (a copy of the hold bench) gave a steeper staircase, slopes
0.12 to 3.13, and a dead zone of 1.12 cells (`signoff sim records/hold.toml hold`, tt, fine).

### A trim bit on a floating node in the hold bench

The first runs of benches/hold.py gave a coarse Td of 175 ps at code 16, against 122 ps from
the line bench and a plain deck. The bench wrote the supply voltage (1.2) where a trim pin
needed the supply node, so TRIM4 sat on a new, floating net named 1.2. The bench now ties each
trim bit to vdd or 0, and gave 122.3 ps; the figures above are from the mended bench.

### The whole-converter run started from zero volts

The ramp bench's converter decks started their transient from zero volts (uic). A copy of one
part with the stage nodes saved (tt, fine, schematic, 80 ns) showed that no amplifier output
rose, no decision latch of any stage and no back-end bit changed, while stage 1's RESEN and FIRED
came and went: the amplifiers' threshold and precharge dividers (4 and 15 uA) on their 0.6 pF
MIM capacitors, and VON on 1.9 pF, were still settling, so no comparator tripped. Each part's
first conversions returned code 23 (every later bit zero), and only stage 1's bit reached the
code later in a part, which is how the ramp came to show codes 23, 39 and 55. An operating point
of the same deck converges at tt in both ranges (dynamic gmin stepping, about 1.5 CPU-minutes),
with VTH, VP and VON at their levels at time zero, so the converter runs now start from it. In
the coarse range the logic sets RANGE after reset, and VON then moves to its coarse level on its
1.9 pF; that settling is not measured yet.

With the runs started from the operating point, the clean-clone CI run of commit 7c93444 gave a
code gain of 1.002 at tt fine, the first in which the later stages return bits, but codes far
from the line (25.4 LSB, six falling steps), and a supply power of 2.26 mW against the 2 mW
limit. The 1.72 mW of the earlier runs was measured while the amplifiers did not fire for most of
each run, so it was not the converter's power; the amplifiers' share is not split out yet.

## Trim timing windows sized for the nominal cell

The trim bench's ring and line runs were sized from 40 ps and 160 ps cells. At the slow corner
the ring counted 65 to 69 periods in the fine window (66 ps a stage), and at the fast corner in
the coarse range the line ran at 370 ps a cell, so neither run reached its last edge and ngspice
stopped on a failed measure (whole sign-off of this circuit, interrupted run). Both windows are
now sized from the slowest ring period among the search's trials. The slow fine run then gave
7.44 ps and a ring 7.7 % slower than the line (schematic).

## The count threshold lands two codes fast at the fast corner

The controller keeps a bit while the count is at most 114, half a step above 111 for a 7 % step.
At the fast corner in the fine range the ring's period moves only 2 % a code near code 0 (725.0,
710.4 and 697.7 ps at codes 0, 1 and 2; cal bench of the interrupted clean-clone run of commit
c4d2f0d, schematic), because the fine cell's delay hardly follows its starve current there. The
threshold is then two codes away from the target, and the search ends on code 2 where the best
code is 0 (cal_error 2). The cause is the cell, whose delay must follow the current at every
corner (review C1); the threshold stays as the plan gives it.

With the cell of the supply-power fix below, the fast fine search starts from code 0, whose line
(33.4 ps) is already faster than 40 ps, so the best code and the search's code are both 0 and
cal_error is met there (cal bench, fast, fine, schematic with the controller's RTL). The weak
current dependence near full drive is unchanged.

## The coarse calibration sweep at the fast corner

The cal bench's coarse sweep steps the code in a running ring and checks that each code's last
lap starts at least 0.2 laps after the step. At the fast corner the coarse ring runs at 67 %
above the line's rate, its laps are short against the fixed settling time, and the check stopped
the run (last lap 0.16 laps in; same run). The sweep must size its laps from the ring's own
period. With the cell of the supply-power fix below, the coarse ring runs behind the line and
the fast coarse sweep completes (best code 7, cal code 7, five steps; cal bench, schematic with
the controller's RTL), so cal_error and cal_steps are met at slow and fast in both ranges. The
lap check is unchanged.

## Supply power after the cell rework

The converter's supply power at tt rose from 1.56 mW (first circuit) to 4.53 mW in the fine range
and 4.06 mW in the coarse range (ramp bench, schematic, the first in a `signoff sim` of commit
c4d2f0d's blocks, the second in the clean-clone CI run of commit 45855f9), over the 2 mW limit
that the first circuit met. Every enable edge switches the gates of all the line switches, and
the reworked cell had 16/32 um switches with two half-width dummies each, four times the first
cell's switch gate, on two x16 drivers a line.

We measured the energy of one stage cycle in a plain deck: a line of 16 cells on one x16 driver
pair at tt, fine range, code 16, with one reset pulse, two enable pulses (window and resume) and
one edge through the line. The delays come from the line bench (`signoff sim`, tt, schematic).
Sizes are NMOS inverter / switch / starve and reset; each PMOS is twice its NMOS.

| Cell (um) | Dummies | Energy a stage cycle (pJ) | Fine, code 0 / 16 / 31 (ps) | Coarse, code 0 / 16 / 31 (ps) | Coarse memory |
|---|---|---|---|---|---|
| 2 / 8 / 16, reset 0.5 (first circuit) | no | 3.06 | not run | not run | 9.3 % without clamps |
| 4 / 16 / 16, reset 2 (the rework) | yes | 8.96 | 48.2 / 41.4 / 39.2 | 198 / 129 / 105 | 0.55 % |
| 4 / 8 / 16, reset 2 | no | 3.74 | 57.0 / 47.7 / 45.0 | no edge at code 0 | not measured |
| 4 / 10 / 16, reset 2 | no | 4.12 | 54.8 / 45.6 / 43.0 | no edge at code 0 | not measured |
| 3 / 8 / 12, reset 2 | no | 3.46 | 58.9 / 48.9 / 46.0 | no edge at code 0 | not measured |
| 4 / 12 / 8, reset 2 | no | 4.38 | 75.9 / 56.9 / 51.2 | no edge at code 0 | not measured |
| 4 / 5 / 16, reset 2 | yes | 4.83 | not run | not run | not run |
| 3 / 8 / 16, reset 1 | no | 3.46 | 50.3 / 43.6 / 41.7 | 340 / 183 / 137 | 1.99 % |
| 2 / 8 / 16, reset 1 | no | 3.14 | 47.5 / 42.9 / 41.4 | 223 / 135 / 106 | 1.88 % |
| 2 / 6 / 16, reset 0.5 | no | 2.88 | 46.7 / 42.3 / 40.9 | 230 / 135 / 106 | 1.42 % |
| 2 / 8 / 16, reset 0.5, kept | no | 3.23 | 44.7 / 40.4 / 39.1 | 199 / 122 / 97 | 1.90 % |

The converter's power fell from 4.53 to 2.54 mW (below) for 5.7 pJ less a stage cycle and half
the drivers, which is about three stage cycles a conversion. The dummies alone
doubled the switch gate, and the 2 and 4 um resets and the 4 um inverter loaded every output,
which is why the wider stacks were slower at tt than the first cell. We went back to the first
cell's stack (2 / 8 / 16 um, 0.5 / 1 um resets) with the inner-node clamps kept and no dummies,
and to one x16 driver pair a line. At tt it is as fast as the rework in the fine range, and at
the slow corner it gives 60.0 ps at code 31 (line bench), against 59.8 ps for the rework. Its
coarse memory comes back to 1.5 % (slow), 1.9 % (tt) and 2.9 % (fast), because the switch charge
is no longer returned; the clamps keep it well below the first circuit's 9.3 %. line_memory stays
open with these figures.

With this cell the ramp bench at tt (`signoff sim`, schematic) gave 1.32 mW in the coarse range
(met) and still 2.54 mW in the fine range. The rest was the amplifiers' static current, which
runs all the time into the dump switches: an operating point of one amplifier with the bias at
code 31, fine range, drew 372 uA, so the three took 1.34 mW, and the fine search lands on code
31 at tt. The bias took 258 uA.

### The amplifier's current against the supply power

The amplifier's mirrors run into dump switches all the time, about seven units of current
(two charge units, two sinks, the PG and ND diodes, the VON diode and a quarter unit for VNC),
so its static current follows the unit. We first cut the unit itself and kept the capacitor
slope by scaling the capacitor with it. Static currents are from an operating point of one
amplifier with the bias (tt, fine, code 31). The ta bench (tt, schematic) runs at code 16.

| Attempt | Static current (uA) | ta bench, fine | ta bench, coarse |
|---|---|---|---|
| whole sum (the comparator above) | 367 | 2.076, zero residues 5.6 Td | 1.858, no output at zero residue |
| PG and VON copies cut (XMR and XNX 1 um by 4 um), cmim 3 um | 155 | no output (0.05 Td) | no output |
| the same with cmim 5 um | 155 | no output | not run |
| the same with switches and precharge a third as wide, cmim 3 um | 155 | 1.09, no output at zero residue | not run |
| PG and VON branches at a third, VBT unit half the sum | 186 | 1.41, no output at zero residue | 1.30 |
| the same at two thirds of the sum | 220 | 2.36, no output at zero residue | 1.14 |
| PG and VON branches whole, VBT unit a third of the sum in fine, a quarter in coarse | 174 | 0.34 | 1.77 |
| the same with charge-switch drivers four times wider, kept | 174 | 2.67 (nonzero residues 2.01) | 1.79 (nonzero residues 0.96) |

At a lower unit VON rises towards 0.45 V, and the 1 um NMOS that pull GA and GAB to VON no
longer open the charge switch within a short window, which is the coarse range's failure above.
Four times wider drivers open it, and the fine nonzero residues then fit a gain of 2.01, but
the zero-residue outputs fall from 3.1 to 1.9 Td over the run (and from 4.6 to 3.9 Td in the
coarse range), so a bias node drifts from one conversion to the next, and the coarse slope is
0.96. We kept the third of the sum for the supply power and the wider drivers. The amplifier's
gain and offsets stay open with these figures.

With a third of the sum (before the wider drivers, commit 29cf8f4) the ramp bench at tt in the
fine range (`signoff sim`, schematic) gave 1.73 mW, met, at trim code 31. The wider drivers
add only their gate charge.

## Held edge, enable drivers and closing cell

### A hold bench for CI

`make hold` runs 22 stops at trap and reltol 1e-5 and costs about 15 CPU-minutes a range, far
over a block bench's 2 CPU-minutes. The CI sweep (`benches/hold.py ci`, now `signoff sim
signoff/tdc.toml hold`, first run from a configuration of its own) stops the line at 17 positions an eighth of a cell apart over two
cells, ends each stopped run once tap 8 has crossed, and runs one stop through a whole stage
cycle for the energy figure. The line's first input now rests high as in the stage, so the edge
starts with the enable instead of 5.3 ns later, which shortens every run.

The options were chosen against the same decks at trap, reltol 1e-5 and a 1 ps cap (tt, three
stops each, plain runs in build/). Trap at reltol 1e-4 with a cap of a quarter of a nominal cell
moved residue minus stop by 0.016 to 0.024 cell (fine) and 0.010 to 0.019 cell (coarse), and the
difference between two stops, which is what the spread sees, by 0.008 and 0.009 cell. The stage
cycle's energy moved by 0.2 %.

| Range | Figure | Value | CPU (s) |
|---|---|---|---|
| fine | hold_spread_cells | 0.431 | 123 |
| fine | hold_energy_pj | 2.578 | |
| coarse | hold_spread_cells | 0.367 | 159 |
| coarse | hold_energy_pj | 2.613 | |

(kept cell and drivers, the same sweep from its first configuration, tt, schematic, with a 10 ps
cap in both ranges.) With the cap at a quarter of a nominal cell (10 ps fine, 40 ps coarse), on
the kept closing cell, the same command gave 0.431 cell, 2.578 pJ and 119 CPU-s (fine) and
0.369 cell, 2.618 pJ and 72 CPU-s (coarse).

The recorded sweep (`make hold`, 22 stops a quarter cell apart from five cells before tap 8, trap
at reltol 1e-5, cap a twentieth of a nominal cell, tt, schematic) gave:

| Range | Td (ps) | hold_spread_cells | Dead zone (cells) | Slope, least / greatest | Energy (pJ) | CPU (s) |
|---|---|---|---|---|---|---|
| fine | 40.33 | 0.651 | 1.21 | 0.39 / 1.93 | 2.566 | 551 |
| coarse | 124.73 | 0.661 | 1.89 | 0.11 / 2.20 | 2.601 | 272 |

The spread here runs over every stop whose tap had not fired, up to five cells back, so it is
larger than the CI sweep's over two cells.

### Supply power of the lines

One stage cycle of a 15-cell line on its x16 enable pair (reset, window enable, resume, one edge
through, and the second reset that restores the cells) takes 2.58 pJ in the fine range and
2.61 pJ in the coarse range (CI sweep, tt). The earlier figure of 3.23 pJ came from a plain deck
that also counted the input buffer and the operating point's first reset, so the two are not
comparable row for row. Three stage lines and the back end's line of 16 switch pairs make about
4.1 such cycles a conversion, which gives about 1.06 mW at 100 MS/s. Scaled as the earlier
converter runs (2.0 mW for 5.7 pJ a stage cycle) it is 0.90 mW. Both estimates leave out the
front end's ungated cells and sit within the lines' 1.3 mW. No converter run was made.

### What moves a held edge

A plain deck of the hold bench's line (trap, reltol 1e-5, 1 ps cap, tt, kept cell, fine, stop
1.6 cells before tap 8's crossing, nodes saved in build/) shows the enables and the held
outputs. The switch thresholds are taken as 0.35 V on EN and 0.85 V on ENB, near the switches'
threshold voltages from their rails.

| Crossing (ns) | 0.35 V | 0.6 V | 0.85 V |
|---|---|---|---|
| EN falls | 1.5330 | 1.5200 | 1.5049 |
| ENB rises | 1.4803 | 1.5106 | 1.5408 |
| EN rises | 4.5151 | 4.5283 | 4.5504 |
| ENB falls | 4.5394 | 4.5067 | 4.4828 |

EN is low below 0.35 V for 2982 ps and ENB high above 0.85 V for 2942 ps, so the PMOS switches
are held 40 ps (one fine cell) shorter than the NMOS switches. The mid-rail crossings differ by
9.3 ps at the stop and 21.6 ps at the restart (ENB first at both).

| Node (V) | 50 ps before the stop | 100 ps after it | 20 ps before the restart | 100 ps after it |
|---|---|---|---|---|
| cell 6 output, rising | 0.524 | 1.261 | 1.153 | 1.177 |
| cell 6 PMOS node between inverter and switch | 1.110 | 1.262 | 1.139 | 1.184 |
| cell 7 output, falling | 1.307 | 0.157 | 0.099 | 0.019 |
| cell 7 NMOS node between inverter and switch | 0.010 | 0.157 | 0.102 | 0.010 |
| cell 8 output | 0.011 | 0.616 | 0.578 | 1.096 |
| cell 8 PMOS node between inverter and switch | 1.234 | 0.775 | 0.451 | 1.151 |

The PMOS switch's channel charge lifts cell 6's rising output by 0.74 V at the stop. That turns
cell 7's NMOS inverter device fully on, and cell 7's output falls into its own floating stack
node during the hold. Cell 8's PMOS inverter device then opens and its stack node, resting near
VDD, shares its charge with cell 8's output, which climbs past its tap's threshold while the line
is stopped. The edge therefore moves by more than a cell while it is held, and the restart pulls
the outputs back only in part. The coarse range shows the same sequence (cell 7's output from
1.11 to 0.35 V at the stop). A table of every tap's crossing after the restart against the
unstopped line (build/probe, tt, fine) shows that the error is made at the stop and restart and
then stays the same for every later cell, so the restarted edge runs at its normal speed.

### Attempts on the held edge

All attempts ran the CI sweep on copies of the netlist (tt, fine, code 16, schematic). Sizes are
NMOS / PMOS. Td is the hold bench's cell delay at code 16; the line bench was run only on the
kept cell (44.7 / 40.4 / 39.1 ps at codes 0 / 16 / 31, memory 0.003 %, and 199.3 / 122.2 /
97.4 ps, memory 1.90 % in the coarse range).

| Attempt | Change | hold_spread_cells | hold_energy_pj | Td (ps) | Outcome |
|---|---|---|---|---|---|
| kept | switches 8 / 16 um, ENB on one inv_16 | 0.431 | 2.578 | 40.43 | tap 8 fires in the hold for stops up to 1.2 cells before it |
| 1 | ENB on two inv_16 | 1.403 | 2.810 | 40.52 | ENB now leads EN by 43 ps at the stop and 49 ps at the restart; worse |
| 2 | half-width dummies on the inverter-side stack nodes only (4 um NMOS on ENB, 8 um PMOS on EN) | 0.648 | 3.197 | 40.20 | the dummies add to the node that shares with the output |
| 3 | half-width switches, 4 / 8 um | 0.626 | 1.895 | 46.01 | tap 8 fires only within 0.24 cell, and residue minus stop is flat within 0.1 cell from 0.4 to 1.0 cell before the tap, but the cell is 14 % slower |
| 4 | EN and ENB cross-coupled by two inv_4 | not run | | | crossing probe only: held 2979 against 2934 ps, worse than kept |
| 5 | ENB on its own inverter, 6.5 / 20 um | 0.439 | 2.542 | 40.57 | held times at the switch thresholds 2981 and 2978 ps, effective stop and restart within 6.6 and 9.6 ps; the spread does not move |
| 6 | attempts 2 and 5 together | 1.112 | 3.114 | 40.28 | worse |

With attempt 3 the held time of the PMOS switches was still 22 ps short of the NMOS switches'
(a plain deck as above), the same size as its 0.56-cell hump in residue minus stop, so the
threshold mismatch of the drivers is what remains once the switch charge is small. With the
full-size switches of the kept cell, matching the drivers (attempt 5) closed that mismatch and
left the spread where it was, so the switch charge is what dominates there. Cancelling it with
dummies adds the charge to the very node that shares with the output, and halving the switches
costs the speed that the fine range needs at tt (code 31 at 39.1 ps today). No attempt is
adopted: the kept cell and the kit drivers stay, and the held-edge row stays open at 0.431 cell
(fine) and 0.367 cell (coarse). A cell whose inverter-side stack node is small against the output
while the switch stays wide (for example a switch whose channel charge goes to the starve side)
is the direction left to try.

### The closing cell's idle front in ring mode

In ring mode the line front's input rests low, so its PMOS inverter device joined its stack node
to the output (review W3). The line front's inverter devices now take their gates through pass
gates that open only in line mode, and in ring mode a small pull-up and pull-down hold them off.
Each front also has starve devices of its own. Trim bench at tt (`signoff sim signoff/tdc.toml
trim`, schematic, each ring stage timed over the whole laps after settling):

| Closing cell | Range | Code | Closing cell (ps) | Cell 1 (ps) | Cells 2 to 8 (ps) | Ring against line |
|---|---|---|---|---|---|---|
| first circuit's front (third review) | fine | 31 | 51.1 | 46.9 | 38.5 to 40.4 | +6.0 to +7.4 % |
| line front held off, starve shared | fine | 31 | 43.7 | 41.4 | 38.7 to 39.4 | +2.62 % |
| line front held off, own starves | fine | 31 | 43.8 | 41.4 | 38.7 to 39.3 | +2.63 % |
| the same | coarse | 8 | 185.9 | 176.0 | 146.0 to 156.9 | +4.97 % |
| line front inverter at half width (2 / 1 um) | fine | 31 | 42.0 | 40.5 | 38.7 to 39.3 | +1.85 % |
| the same | coarse | 7 | 176.5 | 173.3 | 150.4 to 160.5 | +2.96 % |
| line front inverter at a quarter (1 / 0.5 um) | fine | 31 | 40.5 | 39.8 | 38.7 to 39.2 | +1.17 % |
| the same | coarse | 7 | 165.3 | 166.3 | 150.2 to 159.2 | +1.66 % |
| line front as a cell's, ring front starves 1.25 times a cell's (20 / 40 um) | fine | 31 | 43.1 | 40.9 | 38.7 to 39.3 | +2.27 % |
| the same | coarse | 7 | 172.1 | 163.1 | 150.3 to 159.3 | +1.96 % |
| line front at half width, ring front starves 1.25 times a cell's, kept | fine | 31 | 41.3 | 40.0 | 38.7 to 39.3 | +1.51 % |
| the same | coarse | 6 | 164.3 | 159.9 | 154.7 to 164.8 | +0.08 % |

Separate starves changed nothing measurable, so the rest was the idle front's drains on the
output. Every front's inverter drain stays on the output in both modes, and in the coarse range,
where the cell is current-limited, that extra capacitance shows almost in full. The kept closing
cell narrows the line front's inverter to half a cell's and gives the ring front starve devices a
quarter more current than a cell's, which the idle front does not share. The coarse rows of the
two variants above it and the quarter-width coarse row come from copies of the netlist run
through benches/trim.py outside signoff, the others from `signoff sim` (the kept rows took 292
and 270 CPU-s).

The quarter-width front was not kept because of its delay in line mode. A plain deck of stage 1
in line mode (tt, fine, code 31, the trim bench's timing deck with the head saved) gave these
stage delays:

| Closing cell | H4 to H5 (ps) | H5 to C0 (ps) | C0 to C1 (ps) | H4 to C1 (ps) |
|---|---|---|---|---|
| first circuit's | 40.2 | 43.8 | 50.0 | 133.9 |
| own starves, no pass gates | 40.2 | 43.9 | 50.1 | 134.1 |
| line front at a quarter, pass gates | 46.3 | 101.0 | 79.5 | 226.7 |
| line front as a cell's, pass gates, ring starves 1.25 times | 48.9 | 75.3 | 51.5 | 175.7 |
| the same with pass gates three times wider | 68.1 | 76.7 | 52.5 | 197.3 |
| the same with a pass gate on the PMOS side only (2 um NMOS) | 45.9 | 65.4 | 50.9 | 162.2 |
| kept: line front at half width, pass gates, ring starves 1.25 times | 47.3 | 81.1 | 61.6 | 189.9 |

The pass gates alone add about 42 ps (one fine cell) to stage 1's head in line mode at this code,
as a fixed RC that does not scale with the trim, and the kept half-width front brings the head to
56 ps (1.4 fine cells) over the first circuit's. The front end's copy of the head is built of
gated cells only, and each amplifier's window cells copy the head the same way, so both now
fall a cell short unless they copy the closing cell itself. A pass gate on the PMOS side only
would cost 28 ps, but it relies on the head's last cell resting low in ring mode, which was not
checked. Holding the idle front off without a series element in the line path is still open.

## Time amplifier for 60 devices and 60 uA

The amplifier of the sections above drew 174 uA at tt and held about 130 devices, and its levels
sat on MIM capacitors fed by a few microamperes. It was rebuilt with fewer, smaller branches. The
unit is now an eighth of the trimmed sum (fine) or an eleventh (coarse), so the amplifier's
mirrors take about five units. The charge current (two PMOS units) stays on the main capacitor
from the reset until the window closes, so the window opens by the precharge switches alone. Both
sinks (one NMOS unit each) stay on their capacitors until their own trip, and a tripped capacitor
is returned to VP and held. K comes from three always-enabled gated cells. The attempts below were
run on the block bench (`make ta-block`, benches/ta_block.sp, driven RESEN and FIRED, residues of 0
to 4.5 Td) at tt, fine range, schematic, unless named otherwise. The block bench counts K in its
own window cells, which run at 37.7 ps (fine) and 110 ps (coarse) against the line's 40.5 and
123 ps.

| Attempt | Gain | K (cells) | What the waveforms showed |
|---|---|---|---|
| NMOS-input comparator, PMOS load 2/0.5 um on the charge diode | no output | none | the short load carried about 0.1 uA at the diode's gate voltage, so no comparator tripped in the window |
| load 4/1 um | 2.43 | 14.6 | feed current 1.135 times the sink's: the 1/1 um units have little output resistance, and the feed's drain sat at 0.73 V against the sinks' 0.45 V |
| cascodes on a VNC diode (0.3/8 um) | 2.43 to 2.66 | 15 | VNC moved 20 to 35 mV whenever the replica's sink left saturation after its crossing, and moved the main sink with it |
| self-cascoded units on VBT, VNC removed (the bias diode self-cascoded alike) | 2.35 | 16.5 | the incremental gain fell from 2.33 to 2.03 as the window grew; the main comparator's delay grew by up to 167 ps with the main's peak |
| a private load diode for each comparator | 2.18 | 14.3 | comparator delays within 20 ps of each other at every residue: the replica's trip had kicked the shared load bias while the main was still running |
| comparator reset on the input's source path instead of the output node | broken | none | outputs of 0.36 to 0.44 ns at every residue; reverted |
| level shift in the feed (FX near the capacitors), switches 0.3 um long | 2.28 | 10.2 | DC ratio of charge to sink 1.994, but the charge units ran 0.12 V from triode (T at 1.07 V while VON was pumped by the switch edges) |
| VON diode 0.5/2 um (T at 0.93 V) | 2.04 | 10.5 | the dynamic ratio came to within 2 % |
| comparator input 0.5/0.5 um, VP step about 40 mV | 1.965 | 8.0 | coarse 1.993, K 6.2 |
| comparators at one unit, window opened one buffer later (kept) | 1.998 | 6.8 | coarse 2.035, K 6.0; the replica trips 2.2 ns after RESEN in the coarse range |
| VON and VP decoupling and the start and2 removed, for 60 devices | 2.037 | 12.3 | coarse 2.078, K 8.6; reverted |

A common transient on both capacitors after the precharge release does not cancel when it overlaps
the window: the first attempts read the block gain from windows that closed inside it. The fixes
that counted were those that kept shared levels still while either comparator was running.

### The rebuilt amplifier in the stage

The ta bench in the stage (`signoff sim signoff/tdc.toml ta --corner tt --at coarse=0 --samples 0`,
schematic, step cap 20 ps) gave a gain of 1.979 in the fine range, an offset of +0.26 cells
against the six-cell head, a spread of 0.109 cells and a largest deviation of 0.050 cells. The
supply current of one amplifier, from the bench's own transient at code 16, was 41.8 uA at rest
and 38.2 uA once both comparators had tripped.

In the coarse range the outputs are cut by the next reset. RESEN is high in the stage from 6.66 to
10.39 ns, 3.7 ns, and the replica trips about 2.2 ns after RESEN (0.3 ns to its crossing, then
1.6 to 1.9 ns in the comparator at the coarse slope), so no output ends later than about 12
coarse cells after it starts. Residues of 4.9 and 6.0 Td gave 11.9 and 12.0 cells, and the fit
read 1.32. With the coarse unit at an eleventh of the sum the same cut came at about 9 cells
(gain 0.80), so the unit is now an eighth in both ranges. The three zero residues and those of 2.9 and 3.2 Td lie on a slope of 2.03 with K at
5.07 cells. A comparator that trips within about 1 ns of its crossing at the coarse slope would
bring every output inside the window; it is not built yet.

Ten nanoseconds after a trim step (code 16 to 17, RESEN low) VP was 0.63 % from its final value
(0.06 % after 20 ns), and every other level of the amplifier (VBT, PG, VON and both comparator
diodes) within 0.07 %. VP takes, at rest, the difference between the main capacitor's net charge
current and the replica's sink, and a trim step upsets it while the two mirrors settle at
different rates. VP only sets where both capacitors start, so it does not enter the output
width, but it misses the 0.2 % of the settling budget.

The amplifier holds 40 devices of its own (36 transistors, 4 capacitors), 12 transistors in its
two comparators, 8 kit gates and 3 gated cells: 63 when each kit gate and cell counts as one,
three over the 60 of the budget. Removing the VON and VP capacitors and the start and2 to reach 60
moved K and the coarse gain (table above) and was not adopted.

The planted fault (tests/faults/ta_half_discharge.patch, applied with `patch -p1` to a copy of
this tree) moved ta_gain at tt in the fine range to 0.271: with the main sink at half a unit the
main capacitor discharges at half the rate, and every output ran to the next reset (about 30
cells), so the row catches it.

### Step cap of the ta bench

The bench runs with the configuration's options (gear, reltol 1e-4, KLU) and a 20 ps step cap on
the stage transients, 270 CPU-s at tt in the fine range on a shared machine, over the 2-minute
budget. The same bench at trap, reltol 1e-5 with KLU and a 1 ps cap (a configuration that `make
accuracy` now replaces with records/reference.toml, 1869 CPU-s) gave the figures below at tt in the fine range. The coarse
unit change that followed does not conduct in the fine range.

| Options and cap | ta_gain | ta_offset_cells | ta_offset_spread_cells | ta_dev_cells |
|---|---|---|---|---|
| gear, reltol 1e-4, KLU, 20 ps | 1.9786 | 0.259 | 0.109 | 0.050 |
| trap, reltol 1e-5, KLU, 1 ps | 1.9652 | 0.503 | 0.155 | 0.054 |

The gain moved by 0.68 %, over the 0.2 % that the budget allows, and the offset by a quarter
cell. Which of the options and the cap makes the difference was not separated; the cap is not
yet chosen to the budget, and the 20 ps run's figures carry that error.

### The ta bench at every corner

One run of `signoff sim signoff/tdc.toml ta --corner C --at coarse=R --samples 0` each
(schematic, trim code 16, 20 ps step cap). The supply current is one amplifier's at rest, from the
bench's transient; settling is the largest distance of a level from its final value 10 ns after
a trim step (VP in every run).

| Corner, range | ta_gain | ta_offset_cells | spread (cells) | deviation (cells) | Supply (uA) | Settling (%) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, fine | 1.979 | +0.26 | 0.109 | 0.050 | 41.8 | 0.63 | 270 |
| tt, coarse | 1.316 | -2.08 | 5.20 | 1.67 | 41.8 | 0.62 | 246 |
| slow, fine | 0.043 | -3.95 | 8.26 | 0.063 | 36.7 | 0.51 | 244 |
| slow, coarse | 0.011 | -9.00 | 11.7 | 0.058 | 36.7 | 0.52 | 186 |
| fast, fine | 2.064 | +0.27 | 0.385 | 0.120 | 46.1 | 0.81 | 266 |
| fast, coarse | 2.050 | -1.13 | 0.325 | 0.139 | 46.1 | 0.81 | 259 |

Only tt fine meets its gain row. At tt coarse and at the slow corner the outputs are cut by the
next reset: at slow, fine, RESEN is high from 7.44 to 10.59 ns in the stage and the replica trips
2.2 ns after it, so every output lasts about 5 cells whatever the residue. The slow fine run
also showed an output pulse of 0.9 ns during the rest of its third window (22.23 to 23.13 ns),
which is not explained yet. At the fast corner the outputs fit, the gain reads 2.06 (fine) and
2.05 (coarse), and K sits 1.1 cells short in the coarse range, where the always-enabled window
cells run faster than the line's.

These runs used the bias with the binary DAC. With the segmented DAC the sum at code 16 is
60 units of 0.24 uA (14.4 uA) against 29 uA before, so the amplifier's unit, an eighth of it,
halved. The clean-clone CI run of commit 451791c, on the segmented DAC and the reworked closing
cell, gave 1.907 at tt fine, 0.781 at tt coarse, 1.977 at fast fine and 2.065 at fast coarse,
with 25 to 40 uA a TA. The slower comparators make the outputs outlast their windows at more
corners, which the stage bench shows as next positions that do not follow the input. The
amplifier's timing must scale with the unit, or its comparators must trip faster; the
comparators now trip faster (The amplifier's output against the next window, below).

### The amplifier's output against the next window

The output must end before the next stage's window closes, when this stage's phase rises again,
5 ns after it fell. At slow fine, tt coarse and at most crossings it did not. The ta bench's
stage at slow, fine, code 16, was rerun in a plain copy of the bench's deck with the timing and
amplifier nodes saved (schematic, commit b5f05dc). After the phase fell at 5.13 ns:

| Event | After the phase fell (ns) |
|---|---|
| RESUME (t_dec: an inverter, two long and one short delay gate, an and2) | 1.37 |
| RESEN (enable drivers, then the select replica) | 2.31 |
| precharge released (RB) | 2.64 |
| replica comparator trips | 5.68 |
| the next phase rises | 5.01 |

The replica's BELOW node began to rise within about 0.3 ns of the release, so nearly all of
the 3.0 ns was the comparator's own delay. Its load, one unit (about 1.6 uA by the replica's
slope of 82 mV/ns on about 20 fF), lifted BELOW at a steady 0.27 V/ns, and the output inverter,
a strong NMOS against a weak 0.15/1 um PMOS whose gate was also on BELOW, fell only when BELOW
reached 0.65 to 0.8 V. By that slew BELOW carried about 6 fF, from the drain of the 8/1 um
load, the reset device and the gates of both output devices. At tt coarse the same chain took
1.9 ns, and t_dec 1.0 ns.

Attempts on the comparator, first on a shortened copy of the block bench outside the repository
(three residues, code 16, schematic), timing the replica's trip from the precharge release:

| Attempt | Trip (ns): tt fine, tt coarse, slow fine | What it showed |
|---|---|---|
| as built | 2.39, 1.90, 2.95 | |
| load and its diode 2/0.25 um, reset 0.3 um, pull-down 0.5 um | 1.82, 1.45, 2.06 | less BELOW capacitance; K up 0.4 to 3.3 cells |
| pull-down 2 um | 1.95, 1.55, 2.30 | its gate adds to BELOW more than its drive saves |
| three units in the comparator, input 3/0.5 um, load switched off in the reset | 2.49, 2.02, 2.76 | more capacitance on BELOW and on the capacitor |
| output node precharged in the reset, no PMOS gate on BELOW | 1.40, 1.12, 1.65 | the NMOS pulls down unopposed |
| and the load and its diode 1/0.13 um (kept) | 1.11, 0.90, 1.40 | gains 2.00 to 2.03 on the same deck |

A weak keeper on the precharged node (0.15/1 um, gate on TRIP) was tried on the ta bench against
leakage at 85 C: gain 1.821 at fast fine and 1.887 at tt fine, against 1.860 and 1.924 without.
It was not kept. The precharged node floats only from the release to the trip, at most 4 ns.

t_dec was shortened to one long delay gate, the reset pulse's own, with the and2 and the or2
after it. In the same plain copy of the ta bench's deck on the circuits of commit 7755da2
(schematic), RESUME now follows the phase's fall by 0.44 ns at fast and 0.75 ns at slow,
against reset pulses of 0.30 and 0.44 ns, so t_dec exceeds the reset pulse by 0.14 and 0.31 ns. The decision bits settle 0.14 and 0.32 ns after the
fall. The output starts 1.9 ns (fast) and 3.5 ns (slow) after the fall, after the next window
opens at 0.69 and 1.08 ns. At slow fine the output of a 4.5 Td residue now ends 4.68 ns after
the fall, 0.33 ns before the next phase rises.

The block bench (`make ta-block`, eight residues, code 16, schematic) before and after, with the
replica's trip timed from RESEN:

| Corner, range | Gain before | Gain after | K before (cells) | K after | Trip before (ns) | Trip after |
|---|---|---|---|---|---|---|
| tt, fine | 2.052 | 2.013 | 7.66 | 8.16 | 2.60 | 1.32 |
| tt, coarse | 2.013 | 2.027 | 5.88 | 5.75 | 2.10 | 1.11 |
| slow, fine | 2.109 | 2.014 | 7.78 | 9.23 | 3.27 | 1.73 |
| slow, coarse | 8.501 | 1.954 | -16.9 | 6.14 | 2.62 | 1.43 |
| fast, fine | 2.140 | 2.016 | 8.11 | 7.16 | 2.20 | 1.04 |
| fast, coarse | 2.054 | 2.078 | 5.70 | 5.05 | 1.77 | 0.88 |

"Before" is commit b5f05dc, "after" commit 7755da2. On this bench K now runs from 7.2 cells
(fast) to 9.2 (slow) in the fine range against the six-cell head; it was 7.7 to 8.1.

The ta bench in the stage (clean-clone CI run of commit 7755da2, code 16, schematic), with the
CI run of commit 041f05a before it:

| Corner, range | ta_gain | before | offset after the head (cells) | spread (cells) | deviation (cells) | latest output end after the clock falls (ns) |
|---|---|---|---|---|---|---|
| tt, fine | 1.924 | 1.907 | +1.89 | 0.53 | 0.227 | 3.29 |
| tt, coarse | 2.019 | 0.781 | -0.61 | 0.19 | 0.087 | 4.73 |
| slow, fine | 1.948 | 0.000 | +3.05 | 0.80 | 0.415 | 4.81 |
| slow, coarse | no figure | no figure | | | | |
| fast, fine | 1.860 | 1.977 | +0.63 | 0.75 | 0.223 | 2.46 |
| fast, coarse | 2.053 | 2.065 | -1.40 | 0.30 | 0.089 | 3.55 |

At slow coarse the bench's calibration pulse still ends before cell 6 at code 16. Against the
block's 2.01 to 2.02, the stage's fine-range gain reads 1.86 to 1.95; the cause of that gap,
which the earlier amplifier also showed (1.907 at tt fine against 2.05 on the block), is not
found yet. Its place is: in the plain copy of the ta bench's deck at fast fine (commit 7755da2,
all eight windows), the charge window from the precharge release to the fall of the third window
cell follows the residue with a slope of 1.018, and the output's width follows that window with
a slope of 1.83 where the block bench gives 2.02, so the loss lies in the amplifier's charge
against its discharge inside the stage, not in the window. At fast fine the gain fell from
1.977, inside its row, to 1.860.

With every output inside its window, the whole converter at tt (same CI run) meets
function_typical in both ranges: code gain 0.927 (fine) and 0.958 (coarse), where the coarse
range gave 0.813 with codes from stage 1 alone. The coarse codes now run from 11 to 59 with one
falling step, and the stage bench's coarse slopes are -2.61, -1.93 and -3.18 where they were
near zero.

### Mismatch of the faster comparator

ta_mismatch (30 fixed-seed samples at tt fine, same CI run) reads a sigma over mean of 23.6 %
(gains 0.44 to 2.14). In the sample of 0.44 the amplifier gave no output in either measured
window: a comparator trips on its own threshold, set by the load mirror's current against the
input device, and the precharge step above that threshold is a few tens of millivolts. The 1/0.13 um load
and diode have about a sixtieth of the gate area of the 8/1 um pair they replaced, so their
currents mismatch about eight times as much. A load and diode of 1/1 um (the same drain on
BELOW, eight times the gate area) kept most of the speed on the
shortened block deck (trip from the release 1.29, 1.02, 1.44 and 1.16 ns at tt fine, tt coarse,
slow fine and fast fine). On the ta bench at tt fine, in a copy of commit 7755da2 with only
that change (`signoff sim signoff/tdc.toml ta --corner tt --at coarse=0 --samples 30`,
schematic), it gave a gain of 2.015 (offset +3.16 cells, spread 0.30, deviation 0.16) and
ta_mismatch 9.9 % (gains 1.39 to 2.11, every sample with an output), against 1 %. It is not in
the circuit yet: its effect on the converter and at the other corners was not run. The remaining
spread is not yet traced to its devices; the precharge diode (0.3/0.5 um) and the comparators'
input devices (1/0.5 um) are the next candidates. ta_mismatch stays pending.

### Cases lost with the faster comparator

The comparator and t_dec of commit 7755da2 put every amplifier output inside its window and lost
two cases that held with the earlier circuits: the ramp's codes fall at tt coarse and at fast
fine, and ta_gain at fast fine left its row (1.977 to 1.860).

`make ramp-fast-fine` (commit 7de309d's circuits, schematic; the ramp bench at the fast corner,
fine range, 100 MS/s, the trim search's code 2, every sample with VALID high, 19 minutes wall on
three cores) gave codes 13 14 15 16 14 25 27 27 39 40 41 41 42 47 55 63: code gain 0.943 (the
function row is met there), one falling step (the fourth interval to the fifth, 83 to 100 ps),
7.17 LSB from the best-fit line and end cases 5 63 63 0 0. The CI ramp at tt coarse falls once (27
then 26).

Where the residue goes wrong. The stage bench at the fast corner, fine range (`signoff sim
signoff/tdc.toml stage --corner fast --at coarse=0`, code 16, schematic, same circuits) gives
thresholds at 2.43 and 4.43 cells, slopes -2.54, -1.45 and -2.17, a next-stage offset of -1.30
cells and a deviation of 1.05 cells, and from x = 7.07 cells on the next position stays at -0.37
to -0.43 cells where the ideal runs from 1.87 down. A plain copy of the stage bench's deck at tt
coarse (code 16, outside the repository, stage 1's line, selector and amplifier nodes saved,
windows aimed at 1.0 to 2.0 and 6.8 to 7.8 cells) shows that both faults of the coarse transfer
lie in the held edge, ahead of the amplifier:

- The residue from RESEN to FIRED read 0.574, 0.573 and 0.569 ns for stops at 1.04, 1.19 and 1.34
  cells, then 0.552, 0.515 and 0.421 ns at 1.49, 1.64 and 2.04 cells (136 ps a cell): it stands
  still for a third of a cell, then falls at 0.8 and then at 1.7 to 1.8 cells a cell. That is the
  held edge's staircase (hold_spread). It matches the flat runs near five cells of the next line
  in each segment of doc/stage_transfer.md, which repeat every two cells as the staircase does;
  only the first segment was timed here.
- For a stop at 7.05 cells, cell 8's output rose from 0.02 to 0.71 V within 0.2 ns of the enable's
  fall, past its tap's threshold, so the selected tap read as fired during the hold and FIRED rose
  0.08 ns after RESUME, before RESEN: the residue is zero from there on. The stop at 6.84 cells,
  with cell 8 held at 0.55 V, still gave 0.309 ns (2.3 cells), so the next stage's position drops
  from 1.37 to -2.55 cells. That is the dead zone of "A held edge jumps at the stop and at the
  restart" (1.9 cells in the coarse range on the hold bench).
- The amplifier follows its residue: between those two stops the output grew by 0.629 ns for 0.309
  ns of residue.

While the outputs were cut, these errors did not reach stages 2 and 3; now they do, and the
redundancy corrects decision errors, not residue errors. Which step of stage 1's transfer each
falling code comes from was not traced: the tt coarse fall of the CI ramp (27 then 26) lies inside
stage 1's middle segment, not at the dead zone. The fix at their cause is the held edge. Its
compensating dummies closed the dead zone on the hold bench but cost about 0.6 mW, or the fine
cell's speed (above), against a supply power of 1.87 mW at tt with a limit of 2 mW, so that is not
a small change and was not repeated here.

Attempts on the gain at fast fine, on copies of the circuits with only the comparators' load (XP
in spice/tdc_comp.sp) and its two diodes (XPPM, XPPR in spice/tdc_ta.sp) made longer; ta bench,
code 16, schematic (`signoff sim signoff/tdc.toml ta --samples 0`, one corner a run):

| Load and diodes | ta_gain fast fine | tt fine | tt coarse | ta_offset_head fast fine (cells) | tt fine | tt coarse | ta_offset_spread fast fine | tt fine |
|---|---|---|---|---|---|---|---|---|
| 1/0.13 um (kept) | 1.860 | 1.924 | 2.019 | +0.63 | +1.89 | -0.61 | 0.75 | 0.53 |
| 1/0.18 um | 1.993 | 1.958 | 2.015 | +2.01 | +2.44 | -0.46 | 0.36 | 0.40 |
| 1/0.25 um | 2.019 | 1.965 | 2.015 | +2.47 | +2.66 | -0.40 | 0.34 | 0.34 |
| 1/0.4 um | 2.044 | 1.981 | not run | +2.78 | +2.84 | not run | 0.36 | 0.37 |

1/0.25 um also gave 2.051 at fast coarse (offset -0.89) and 1.956 at slow fine (+3.08). X at fast fine the zero-residue output grew
from 6.8 cells to 8.0 (0.18 um) and 8.4 (0.25 um). Each variant brings the fine gain up, but moves
the fine-range offset after the head, a listed miss, out by 0.55 to 2.15 cells, far more than a
tenth, so none is kept. A later window opening takes a fixed time off K, and the coarse range
would lose it too (an estimate: about 0.4 cell at tt coarse for a buffer of about 25 ps, against
the 1.3 cells that fast fine needs with the 1/0.18 um load); that was not tried. The converter
with the 1/0.18 um load (`signoff sim signoff/tdc.toml ramp`, on the copy, schematic) gave at fast
fine, code 2, codes 3 3 0 9 15 17 17 17 32 31 31 31 31 38 45 53 (two falling steps, 7.11 LSB, code
gain 0.927), and at tt coarse, code 9, 11 11 11 15 19 28 27 27 31 43 43 43 43 47 51 59 (one
falling step, 6.37 LSB, 0.941). The gain came back and the falls stayed.

The present comparator and t_dec stay. After these three attempts the falling steps at tt coarse
and at fast fine and the gain of 1.860 at fast fine stand as misses in signoff/pending.

## Bias and trim DAC

### Trim span and step

The binary DAC of equal units, I0 (1 + code/13), steps the current by 7.7 % at code 0 and cannot
span what the cells need. We first measured the current each target needs, with an ideal
current into the sum mirror's diode and the line of ten cells (plain deck at each corner,
schematic, 0.42 um fine diode and 12 um coarse diode):

| Target | Corner | Sum current (uA) | Delay change against current near the target |
|---|---|---|---|
| 40 ps fine | tt | about 36 | 0.1 (40.5 to 39.6 ps from 32 to 40 uA) |
| 40 ps fine | fast | about 8 | 0.33 |
| 160 ps coarse | fast | about 20.5 | 0.9 |
| 160 ps coarse | slow | about 46 | 0.64 |

So the fine range needs 4.5 times from fast to tt and the coarse range 2.25 times from fast to
slow, and the coarse cell follows the current almost inversely. The new DAC has four segments
picked by TRIM4 and TRIM3 as a thermometer, with bases of 20, 36, 60 and 100 units, and the low
three bits add 2, 3, 5 and 8 units a step in those segments, so every current step is 3.4 to
9.3 % of the sum over a span of 7.1 (operating point at tt). The coarse range adds a fixed base,
which cuts its current steps to about 6 % and narrows its span, where the cell's delay follows
the current most closely.

| Attempt | Units | Sum, code 0 to 31, tt fine (uA) | Result |
|---|---|---|---|
| 1 | 0.29 uA, 1/1 um | 8.6 to 59.2 | 1.46 times the design current from the drain voltage; segment joins 3 % |
| 2 | 0.29 uA, 1/2 um | 7.7 to 55.0 | steps 9.4 % at code 1, joins 3.6 to 4.7 %; 0.3 mW at the tt code |
| 3 | 0.24 uA, 0.5/1 um, coarse base 40 units, 0.42/12 um diodes | 6.4 to 45.2 | a fifth of the gate area on IREF; the corners miss the span |
| 4 | as 3, coarse base 24 units, 0.46/10 um diodes | 6.4 to 45.2 | slow coarse 149.6 ps at code 31, so 160 ps near code 29.5 |
| 5, kept | as 4, coarse diode 9 um | 6.4 to 45.2 | slow coarse 139.9 ps at code 31 and 222.7 ps at code 16 |

In attempts 1 and 2 the reference node IREF carried about 4 pF of unit gates. A trim step
switches unit drains, which kicks IREF through their gate-drain capacitance, and the 20 uA
diode pulls it back with a time constant near 9 ns, which showed as a slow tail on the sum
node after the fast part had settled (settling deck, tt fine, step from 31 to 0). Attempt 3
uses units of 0.5 by 1 um.

The units' share of IREF moves with the corner, because their drains sit higher than the
reference diode's. An operating-point sweep of the bias alone over the 32 codes gave:

| Corner, range | Code 2 (uA) | Code 29 (uA) | Largest current step | Bias power at code 28 |
|---|---|---|---|---|
| tt fine | 7.60 | 40.67 | 9.3 % | 0.255 mW |
| fast fine | 8.55 | 46.27 | 9.4 % | 0.324 mW |
| slow fine | 6.60 | 34.75 | 9.2 % | 0.193 mW |
| tt coarse, base 24 | 14.57 | 47.53 | 6.3 % | 0.302 mW |
| fast coarse, base 24 | 16.48 | 54.07 | 6.3 % | 0.382 mW |
| slow coarse, base 24 | 12.56 | 40.64 | 6.3 % | 0.229 mW |

With the base of 40 units (attempt 3) the coarse span from the fast corner's code 2 (21.6 uA)
to the slow corner's code 29 (44.4 uA) was only 2.05, short of the 2.25 the cell needs. At 24
units it is 2.47. The fine diode of 0.46 um puts the estimated 40 ps currents (8.8 uA fast,
39.4 uA tt) just inside codes 2 and 29, and the coarse diode of 10 um puts 160 ps near
17 uA at fast and 39 uA at slow; these come from the ideal-current sweep scaled by the diode
width. The line bench then put 160 ps at the slow corner near code 29.5 (149.6 ps at code 31),
one code short of the spare two, and at the fast corner near code 6 (193.3 ps at code 0 and
114.2 ps at code 16), so the coarse diode went to 9 um. There the line puts 160 ps near code 27 at slow and near
code 2 to 3 at fast, each about two codes from the end of the span.

### Line and trim benches on the kept bias

Line bench (`signoff sim`, schematic) at codes 0, 16 and 31, its memory and the worst settling
of the three steps; trim bench (`signoff sim`, schematic) with its code, line cell and the
larger delay step to a neighbouring code. Rows marked 10 um ran before the coarse diode went to
9 um.

| Corner, range | Line code 0 / 16 / 31 (ps) | Memory | Settling (ns) | Trim code | Trim cell (ps) | Delay step |
|---|---|---|---|---|---|---|
| tt fine | 56.59 / 44.06 / 39.53 | 0.007 % | 55.9 | 31 | 39.25 | 0.42 % |
| fast fine | 42.22 / 32.41 / 28.94 | 0.009 % | 50.2 | not run | | |
| slow fine | 85.42 / 67.70 / 61.04 | 0.006 % | 66.2 | not run | | |
| tt coarse, 10 um | 212.94 / 142.20 / 93.12 | 2.31 % | 12.8 | 17 | 138.71 | 3.54 % |
| fast coarse, 10 um | 193.32 / 114.23 / 68.78 | 3.30 % | 15.9 | 11 | 135.95 | 3.88 % |
| slow coarse, 10 um | 357.82 / 240.53 / 149.64 | 1.95 % | 11.4 | 31 | 150.43 | 2.91 % |
| slow coarse | 329.20 / 222.74 / 139.89 | 1.69 % | 11.8 | not run | | |
| fast coarse | 174.57 / 105.07 / 64.84 | 2.86 % | 15.9 | not run | | |
| tt coarse | not run | | | 14 | 138.79 | 2.35 % |

The trim search lands where the ring, not the line, meets its count, and the ring runs 6 to 16 %
behind the line, so its codes lie above the line's 40 ps and 160 ps points.

### Settling against the enable's kick

Settling to 0.2 % of the final level 10 ns after a trim step is not met. We measured it with
the line bench's settling part (line enabled and idle, step at 10 ns, each level against its
operating point at the new code, tt fine unless noted; the first three rows in a copy of the
bench run to 80 ns, the others by `signoff sim` of the line bench):

| Circuit | 15 to 16 (ns) | 0 to 31 (ns) | 31 to 0 (ns) |
|---|---|---|---|
| landed bias, linear DAC, 0.6 pF on VBN and VBP | 13.5 | 21.1 | 39.0 |
| segmented DAC, 1/1 um units, no decoupling | 11.9 | 33.1 | 37.8 |
| segmented DAC, 0.5/1 um units, no decoupling | 10.0 | 13.6 | 27.4 |
| the same, coarse range | 7.0 | 10.2 | 13.4 |
| kept: segmented DAC, 0.5/1 um units, 0.6 pF on VBN and VBP | 13.1 | 24.2 | 55.9 |
| the same, fast fine | 11.9 | 18.2 | 50.2 |
| the same, tt coarse | 6.5 | 9.4 | 12.8 |

The slowest level is VBP after a step down to code 0: the fine diode then carries about 6 uA,
and its transconductance against the gates of the line's starve devices and the decoupling
sets a time constant of several nanoseconds. Without the decoupling, the line's memory of its
enable rose from 1.9 % to 6.05 % at tt coarse (line bench; 2.31 % with the kept bias), and 4.4 %
with 0.6 pF on VBN alone, because the enable's kick on VBN and VBP then recovers during the
first nanoseconds of a window. We kept the decoupling: calibration waits 80 ns after each trial and the converter
holds VALID low for 160 ns after a trim change, while the memory moves every conversion. A
bias that meets both needs a lower source impedance on VBN and VBP than a diode at 6 uA, which
costs supply current or a buffer.

### Settling under the whole converter

The settling figures above come from the line bench, where the bias drives one line of gated
cells. In the converter the same bias drives the front end, the three stages, the back end and
the amplifiers, several times that gate load. A run of the bias with the whole tdc_core as its
load (tt, fine range, clock stopped, outside the benches here) settled several times more slowly
after a code change than the line bench. A CAL_BYPASS system that waits the line bench's 56 ns
converts on a moving bias. The calibration's decisions keep enough margin in counts for the
slower settling at the slow and fast corners. The cure is the same as for the 10 ns budget, a
lower source impedance on VBN and VBP, and it is not built.

### A trim code held while supply or temperature moves

The trim code is found at the supply and temperature of the calibration and held until RST_N.
The cell's delay moves with both, so at the held code the LSB leaves its window when either
moves within the specified range after calibration, in both ranges. The design has no tracking
of its own, so a system must restart calibration after such a move.

## Front end

### STOP delay against stage 1's effective head

The front end delayed STOP by six gated cells. It now holds five gated cells and a closing
cell with its ring front off, under the load of an enabled cell as stage 1's cell 1. We
measured PULSE width less the START-to-STOP interval against the pulse width that just brings
stage 1's edge to cell 1 (PULSE rise to C0, less the enable's fall delay t_f), in cells of the
stage's own line, with benches/front.sp (front end, bias and stage 1, START 5 nominal cells
before STOP, tt, code 24 fine and 12 coarse, schematic, on the bias of attempt 3 above). Stage
1's enable rose 305.8 ps and fell 321.6 ps after PULSE in the fine range (303.3 and 318.0 ps
coarse).

| Attempt | Fine offset (cells) | Coarse offset (cells) | Note |
|---|---|---|---|
| five cells and a closing cell, always enabled, kept | +0.87 | +0.86 | the same in both ranges |
| first cell started by its enable from STOP, others enabled, short clear | +0.31 | +0.79 | the clear left the first cell at 0.86 V |
| the same with the clear lengthened to reset the first cell fully | +0.30 | +1.17 | |
| all six enabled together by STOP through x8 drivers, reset to the stage's rest levels | +3.29 | +2.89 | |
| four cells and a closing cell, the flip-flop clocked by the closing cell's tap | +0.70 | +0.89 | |

On the kept bias (attempt 4) the kept front end gives +0.86 cell in the fine range (code 28,
cell 41.4 ps) and +0.47 cell in the coarse range (code 12, cell 158.1 ps), so the coarse
figure moves with the bias as well.

None is within 0.25 cell. On the bias of attempt 3 the kept copy was 0.86 cell long in both
ranges, so it scaled with the cell, which points at the stage's first head cell: it starts on
its enable with its input already high and counts for less than a cell. Starting the copy's
first cell the same way helped only in the fine range. In the attempt with all six enabled by
STOP, the two driver gates and the cells' rest levels added about three cells, which was not
traced further. The six cells of the landed front end were not run on this bench.

With the closing cell's pass gates merged (commit 451791c), `make front` (records/front.toml,
tt, code 16, schematic) gives +1.32 cells in the fine range and +0.92 in the coarse range. The
copy holds the same closing cell, so the pass gates alone do not explain the growth; the stage's
enable pair still rises 305.5 ps and falls 321.5 ps after PULSE. Not traced further.

The front end's clear, set by one sg13g2_dlygate4sd2_1, held RSTB below half the supply for about
0.15 ns at tt in this bench, not the 0.3 ns its comment gave. With the cells' resets added to
that net, the STOP flip-flop set at the operating point was not cleared at all.

### The front bench had no operating point at the slow corner

`make front` had run at tt only. At the slow corner, and at the crossings of slow transistors
with fast passives (both ranges) and with 1.32 V (coarse), ngspice found no operating point for
it (`make crossed` and `signoff sim records/front.toml`, schematic): a singular matrix at an
internal node of the inner-node clamp of stage 1's cell 7, then failed gmin and source stepping.
The bench's clock was high at the start, so stage 1's line was out of reset at the operating
point and its gated nodes floated. The clock now starts low, so the operating point is taken in
reset, and the run lasts 10.2 ns, since at the slow corner in the coarse range stage 1's edge
had not reached cell 3 by 6.8 ns. The bench then gives +1.75 cells (fine) and +1.52 cells
(coarse) at slow, and +1.32 cells at tt fine as before (code 16, schematic).

## Converter runs and the stage bench

### The operating point does not hold the preloaded code

With CAL_BYPASS the logic now loads RANGE and TRIM from COARSE and TRIM_IN in reset and passes
them to the pins while its synchronised reset is low, so no 16-cycle hold follows the reset. A
logic-only deck (tt, CAL_BYPASS high, TRIM_IN 10110, RST_N low, the converter's bridges and kit
buffers) still gave TRIM = 0 at the operating point and the code about 40 ps into the
transient, because d_cosim does not run the co-simulation at the operating point (its outputs
are all low there). A converter run therefore starts from the operating point at code 0 and the
bias moves to the preloaded code in the first picoseconds.

A short ramp (three intervals, tt fine, `TDC_RAMP_STEPS=3 signoff sim signoff/tdc.toml ramp`,
schematic, bias and cells of commit dba59db) with the first conversion 20 ns after the start
saw VBN at 0.825 V at that conversion against 0.842 V at the next one, so the first samples were
taken on a moving bias although VALID was high. The bias's own settling is 56 ns at tt fine on
the line bench (Bias and trim DAC, above). The bench clock now starts 60 ns after the start,
while nothing switches, so the wait costs far less than clocked cycles, and the ramp prints VBN,
VBP and VBT at its first and last conversion. The converter's settling under its whole load
(about six times the line bench's gate load on VBN and VBP) is read from those figures.

The same run gave codes 0, 17 and 33 for 10 %, 50 % and 90 % of full scale, invalid_samples 0,
2.35 mW and 4733 CPU-s for three runs of 7, 6 and 10 clock cycles and the trim search, about
3.3 CPU-minutes a cycle on a loaded machine. The 16 intervals therefore run in two parts beside
the end cases (13, 13 and 10 cycles) rather than in one transient of 20 cycles.

### Cost of the stage bench

One 10 ns window of two stages with the bias costs about 78 CPU-s at tt (four windows of the
first bench deck took 311 s of transient time, 18363 iterations over 3738 accepted and 1247
rejected time points, 301 s of it loading the matrix). The step cap hardly matters: 20 ps and
50 ps took 311 and about 305 s. The 35 positions a quarter cell apart, a warm-up window a part
and the profile run make about 40 windows, 50 CPU-minutes a range, against the budget of two
CPU-minutes a part. The bench runs in four parts side by side; its CPU stands in signoff/pending.

### The converter at the fast corner in the fine range

At the fast corner in the fine range the trim selects code 3 (trim bench in CI, schematic). A
whole-converter run at that corner with CAL_BYPASS at code 3, outside CI, with stage 1's
amplifier output read on its waveforms, showed the failure. The amplifier's currents fall with
the trim code, and its window and RESUME come from kit delay gates that do not scale, so at code
3 stage 1's amplifier output rises so late that stage 2's edge cannot reach its taps before the
next CLK rise closes its decisions. Stages 2 and 3 and the back end then decide nothing, and the
converter returns stage 1's digits only, as at tt coarse. At code 16, where the ta bench runs,
the residue reaches the back end, so the ta bench's gain at the fast corner in the fine range
(1.977) does not show this failure. The faster comparator and the shorter t_dec of commit
7755da2 give the amplifier 1.5 to 2 ns more at every corner, but the converter at the fast
corner was not rerun with them, so the case stays open with function. It was rerun since (see
"Cases lost with the faster comparator").

## The logic does not compile in Icarus

Icarus 13 (`iverilog -g2012` on tdc_digital.sv, tdc_cal.sv and tdc_correct.sv) stops at
tdc_cal.sv line 170 with "This assignment requires an explicit cast". The reset branch assigns
the enumerated state from a conditional (`cal_bypass ? DONE : START`), which Verilator accepts,
but Icarus wants the conditional cast to the state's type. The Icarus reset test is not built,
so nothing caught it. It stays open with logic_reset.

## Crossed corners

`make crossed` runs each block's shortest bench (line, front, ta_block, ta, hold, trim and cal)
at eight crossings of process, supply, temperature and passives inside the specification's
ranges (records/crossed.toml), both ranges, and writes doc/crossed_corners.md. These are the
failures it showed on the circuits of commit 6cee3fe (schematic) and what became of them.

### The fine count threshold ended five codes from the best code

With a bit kept while the count is at most 114 in both ranges, the cal bench's fine search ended
on code 30 at ss, 1.32 V, -20 C, where the best code of the sweep is 25 (cal_error 5), and on
code 31 at sf, 1.2 V, 27 C, where it is 28 (cal_error 3). The threshold sat three counts (2.7 %)
above the nominal 111 to round a step of about 5.4 %, but near the top codes the fine ring's
period moves only 0.35 to 0.8 % a code, because the fine cell's delay hardly follows its current
near full drive (review C1), so three counts span up to five codes. A search over the swept
periods of the three corners and the eight crossings, with every count phase (a script outside
the repository, for the review of this change), ends within one code of the best code in the
fine range with 111 only, of the thresholds 106 to 117. The fine threshold is now 111, in the
controller and in the trim bench's search. The coarse range keeps 114, which ends within one
code everywhere there. With 111 the cal bench gives cal_error 0 at ss, 1.32 V, -20 C (code 25)
and 1 at sf (code 29, best 28) (`make crossed`, fine range, schematic with the controller's
RTL), and 0 at the fast corner (code 2) and the slow corner (code 31) (`signoff sim
signoff/tdc.toml cal`, fine range).

### The coarse ring runs 4 % faster than its line at ff, 1.32 V, -20 C

The trim bench gives ring_against_line -4.03 % in the coarse range at ff, 1.32 V, -20 C (code 2),
twice the 2 % budget; with the LSB's 8 % it does not close there. The same crossing gives the
largest line memory (3.77 %), whose cause, the switch charge that the line does not return, is
listed with line_memory; the ring's stages were not read on waveforms. Open, listed under
crossed_corners.

### The time amplifier and the held edge at the crossings

These runs used the amplifier and t_dec before commit 7755da2 (see The amplifier's output
against the next window). Its rerun at the crossings follows this section.

The ta bench misses ta_gain at every crossing except ff with slow passives in the fine range
(1.97) and ff at -20 C in the coarse range (2.03); its output outlasts the window wherever the
amplifier's currents are low, as at the locked corners, and with slow transistors at 1.08 V in
the fine range every output is cut (gain about 0), as in the coarse range at 85 C.
At ss with fast passives in the coarse range the bench's calibration pulse ends before cell 6 and
gives no figure, as at the slow corner. The hold bench's spread is 0.26 to 0.57 cell at every
crossing, against 0.04. Both stay open with ta_gain and hold_spread.

### The time amplifier at the crossings after the comparator change

The ta and ta_block benches of `make crossed` were rerun at the eight crossings in both ranges on
the circuits of commit 7755da2 (`signoff sim records/crossed.toml ta` and `ta_block`, one run a
crossing and range, schematic, code 16), without the other benches, so doc/crossed_corners.md
still holds the earlier amplifier's figures. "Before" is that table's ta_gain (commit a0a49ca).
The output end is the latest fall of the output after the clock falls, over the run; 5.00
means that an output was still high when the clock rose again.

| crossing | range | ta_gain before | ta_gain | offset (cells) | spread (cells) | deviation (cells) | output end (ns, of 5) | block gain | block trip (ns) |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | fine | 1.74 | 1.881 | +3.37 | 0.67 | 0.239 | 3.33 | 1.979 | 1.37 |
| slow_cold_high | coarse | 0.576 | 1.985 | -0.28 | 0.29 | 0.140 | 5.00 | 2.002 | 1.14 |
| fast_hot_low | fine | 2.04 | 1.953 | +0.47 | 0.62 | 0.304 | 3.19 | 2.046 | 1.25 |
| fast_hot_low | coarse | 1.12 | 2.034 | -1.05 | 0.23 | 0.085 | 4.36 | 2.058 | 1.06 |
| slow_hot | fine | -0.00077 | 2.002 | +1.13 | 0.66 | 0.362 | 4.77 | 1.997 | 1.78 |
| slow_hot | coarse | -0.000117 | 0.627 | -3.78 | 8.22 | 1.469 | 5.00 | 2.003 | 1.49 |
| fast_cold | fine | 1.89 | 1.808 | +1.46 | 1.00 | 0.311 | 2.30 | 1.946 | 0.94 |
| fast_cold | coarse | 2.03 | 2.053 | -0.95 | 0.43 | 0.134 | 3.55 | 2.055 | 0.81 |
| slow_passives_fast | fine | -2.91e-05 | 1.941 | +3.24 | 0.82 | 0.415 | 4.81 | 2.054 | 1.72 |
| slow_passives_fast | coarse | no figure | no figure | | | | | 1.961 | 1.42 |
| fast_passives_slow | fine | 1.97 | 1.830 | +0.25 | 0.97 | 0.258 | 2.44 | 1.968 | 1.04 |
| fast_passives_slow | coarse | 2.07 | 2.052 | -1.51 | 0.29 | 0.094 | 3.55 | 2.077 | 0.88 |
| sf | fine | 1.55 | 1.970 | +2.24 | 0.57 | 0.279 | 3.33 | 2.037 | 1.34 |
| sf | coarse | 0.579 | 2.027 | -0.61 | 0.23 | 0.113 | 4.81 | 2.028 | 1.13 |
| fs | fine | 1.92 | 1.897 | +1.56 | 0.63 | 0.177 | 3.24 | 2.001 | 1.29 |
| fs | coarse | 0.886 | 2.016 | -0.62 | 0.19 | 0.092 | 4.64 | 2.029 | 1.09 |

The amplifier alone (block bench) gains 1.95 to 2.08 at every crossing and its replica trips 0.8
to 1.8 ns after RESEN. In the stage, the coarse gain now lies within 1.96 to 2.04 at ss 1.32 V
-20 C, ff 1.08 V 85 C, sf and fs, and reads 2.05 at the ff crossings at 1.32 V. At ss, 1.08 V,
85 C in the coarse range the outputs are still cut (0.627), and at ss, 1.32 V, -20 C an output
of the coarse range reaches the window's end. The fine gain reads 1.81 to 2.00 (met at ss 85 C
and at sf), low against the block as at the locked corners. ta_offset_spread misses in every
run, ta_offset_head in all but three, and ta_linear in all but ff 1.08 V 85 C coarse. All stay
listed under crossed_corners.
