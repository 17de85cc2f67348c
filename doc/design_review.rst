Design review findings
======================

The plan was reviewed before any circuit existed. The table keeps each finding with its failing
case, severity, the fix we adopted and the test or run that covers it, and its status in this
first circuit. R1 to R11 come from the first review, S1 to S4 from a second reading of the plan,
and C1 to C5 from a review of the plan as this circuit changed it (the VBT output, the three-high
cell, the window timing, the count targets, the replica comparator and the CI scope).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Two gated starved inverters per cell are far above 40 ps at the slow corner
     - serious
     - One current-starved inverter per cell, wide starve devices
     - ``line`` bench, every corner, codes 0, 16 and 31
     - Run. Still open: 60 ps at slow code 31 against 36 ps, see doc/failures.md
   * - R2
     - An unstarved ring mux adds delay that does not scale with trim
     - serious
     - Ring closed through a gated cell with a two-input front
     - ``trim`` bench prints ``ring_against_line_pct``
     - Run. Open: ring 6.5 % slow at tt fine and 9 % fast in the coarse range, because a line
       cell after a long rest is slower than one in the running ring. The search and the count
       targets aim at the ratio measured at tt
   * - R3
     - Comparator delay of 3 to 5 Td against one head cell
     - serious
     - TA and comparator biased from the trimmed, range-scaled branch; five head cells
     - ``ta`` bench prints ``ta_offset_cells`` and ``ta_offset_spread_cells``
     - Run. Open: two amplifier designs missed (see doc/failures.md); the second uses a replica
       comparator to start the output, which the plan names as the fallback
   * - R4
     - Short residues never saturate the comparator
     - serious
     - Precharge step of about 2 Td above the threshold
     - ``ta`` bench from 0 to 4.5 Td; ramp end cases
     - Run. Open: the second amplifier gives no output for a zero residue inside the stage
   * - R5
     - A tap that fired before RESUME ends the TA pulse inside the next reset
     - serious
     - Input held at the launch level, selected tap gated by RESUME, t_dec past the next reset
     - ``ramp`` bench ``end_errors`` (own row ``end_cases``)
     - Built. t_dec is now two long delay gates and one short one (about 1 ns at tt) so that the
       next stage's window is open first; the row is open while the amplifier is
   * - R6
     - Decision bits captured on the edge that clears them
     - serious
     - Edge-triggered latches never reset, sampled half a period later
     - Flow hold slack; ramp with a delayed capture clock
     - Latches built; flow not built (pending)
   * - R7
     - CI time and the calibration run's length
     - serious
     - Lean benches, alterparam searches, short count windows
     - CPU of each bench in the README; whole CI wall time
     - Open: the whole converter takes about half an hour of CPU a run, so CI runs it at the
       typical corner only and the calibration loop is a record
   * - R8
     - Bias settling too slow for four cycles
     - serious
     - Range switches diode width at fixed current, 8-cycle wait
     - ``cal`` bench prints ``bias_settling_pct`` at each count window
     - Built as a record outside CI (``make cal``): the closed loop takes over 30 CPU-minutes
   * - R9
     - COARSE switches the analog before the logic knows
     - serious
     - Logic synchronises COARSE and drives RANGE; VALID travels with samples
     - Verilator logic bench with COARSE toggled at every phase
     - Logic built; self-checking bench not built (pending)
   * - R10
     - Count window fixed in cycles
     - minor
     - Window and wait lengths are parameters in CLK cycles
     - Logic bench at both parameter values
     - Parameters built; bench not built (pending)
   * - R11
     - Stopped line held 4.9 ns, not 4.5 ns
     - minor
     - Drift budget over 4.9 ns
     - Model's gating-skew run at the fast corner
     - Model not built (pending)
   * - S1
     - A STOP that leads an early START falls inside the window reset and gives 63
     - serious
     - Front-end flip-flops cleared 0.3 ns after CLK falls, in the preceding low phase
     - ``ramp`` end case with STOP 0.3 ns before START
     - Fixed in tdc_front; covered by ``end_errors``
   * - S2
     - Gating the starve gates draws charge from the shared bias that the ring never sees
     - serious
     - Starve gates stay at VBN and VBP; separate series switches gate the cell
     - ``line`` bench at every corner shows the three-high stack's speed
     - Fixed by construction: the starve gates never switch
   * - S3
     - The ring divider keeps its state, so a count can be off by up to 3
     - serious
     - Logic reads Q1 Q0 before and after the window and counts Q1 falling edges (wraps)
     - ``cal`` bench; logic test of the count
     - Fixed in the logic
   * - S4
     - Fine LSB and TA mismatch must come from the extracted stage
     - serious
     - The stage configuration simulates the extracted netlist once the layout exists
     - ``tdc_stage.toml`` ``ta_gain``; lsb_fine and ta_mismatch rows
     - Not built: no layout yet (pending)
   * - C1
     - The fine cell's delay is mostly independent of the starve current (a + b/I with a about
       36 ps of 40), so no code reaches 5 ps at slow (7.5 ps) or fast (3.6 ps)
     - serious
     - Size the cell so that the starve current sets its delay at ss, 1.08 V; widen the DAC
     - ``line`` rows ``cell_slow`` and ``cell_fast``; ``trim`` at every corner
     - Open, listed
   * - C2
     - The replica offset D is a voltage over the TA current, so in cells it moves with code,
       corner and the MIM corner (5.0 to 7.7 cells at tt, 3.3 to 10.6 at the corners)
     - serious
     - Set D in time: hold the main capacitor while the edge crosses six matched gated cells
     - ``ta`` row ``ta_offset_head`` at every corner and at codes 0, 16, 31
     - Open, listed with the amplifier
   * - C3
     - At ss and 1.08 V the coarse stage-2 input for a 4.5 Td residue ends only 0.4 ns before
       the next window closes, short of the replica's start and comparator time
     - serious
     - Take the next reset from the window-close edge through a buffer and shorten t_dec
     - Stage-pair timing at slow, coarse, 4.5 Td
     - Open (slow corner not run in CI)
   * - C4
     - The whole converter at every corner costs about 180 CPU-minutes, so CI runs tt only
     - serious
     - Start the ramp from the trim bench's code with no in-run search, 24 cycles, corners in
       parallel; a model row for calibration in CI
     - CPU per bench in the README
     - Open, listed
   * - C5
     - A replica step "slightly below" gives D of 2 cells at most; D of 6 cells needs a main
       step of 8 Td and a larger swing
     - serious
     - As C2 (timed D keeps equal precharge and the old swing)
     - ``ta`` at slow, residues 0 to 5 Td
     - Open, listed with the amplifier
