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
