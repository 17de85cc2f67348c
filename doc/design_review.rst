Design review findings
======================

The plan was reviewed before any circuit existed. The table keeps each finding with its failing
case, severity, the fix we adopted and the test or run that covers it, and its status in this
first circuit. R1 to R11 come from the first review, S1 to S4 from a second reading of the plan.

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
     - Run. Open: the closing cell's second front makes the ring 6 % slow at tt fine
   * - R3
     - Comparator delay of 3 to 5 Td against one head cell
     - serious
     - TA and comparator biased from the trimmed, range-scaled branch; five head cells
     - ``ta`` bench prints ``ta_offset_cells`` and ``ta_offset_spread_cells``
     - Run, see README results
   * - R4
     - Short residues never saturate the comparator
     - serious
     - Precharge step of about 2 Td above the threshold
     - ``ta`` bench from 0 to 4.5 Td; ramp end cases
     - Run, see README results
   * - R5
     - A tap that fired before RESUME ends the TA pulse inside the next reset
     - serious
     - Input held at the launch level, selected tap gated by RESUME, t_dec past the next reset
     - ``ramp`` bench ``end_errors``
     - Run, see README results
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
     - Run, see README
   * - R8
     - Bias settling too slow for four cycles
     - serious
     - Range switches diode width at fixed current, 8-cycle wait
     - ``cal`` bench prints VBN and VBP at each count window
     - See README results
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
     - ``line`` bench at 1.08 V shows the three-high stack's speed
     - Fixed by construction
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
