Design review findings
======================

The plan was reviewed before any circuit existed. The table keeps each finding with its failing
case, severity, the fix we adopted and the test or run that covers it, and its status in this
first circuit. R1 to R11 come from the first review, S1 to S4 from a second reading of the plan,
C1 to C5 from a review of the plan as this circuit changed it (the VBT output, the three-high
cell, the window timing, the count targets, the replica comparator and the CI scope), T1 to T9
and V1 to V6 from a review of the first circuit and of the plan changed after it, A1 onwards
from a review of the rebuilt time amplifier (a charge window timed by cells, both sinks running
from RESEN), H1 from the measurement of a held and restarted line, and W1 to W9 and X1 to X5
from a review of the converter at tt that read every stage's waveforms, with a fresh reading of
the plan as changed after it. Z1 comes from the blocks' benches at the crossed corners
(``make crossed``, doc/crossed_corners.md), and Z2 to Z7 from a review of the count threshold
as Z1 changed it, given the specification, the changed plan and the swept ring periods. Z8 to
Z10 come from the amplifier's runs after its comparator was made faster (doc/failures.md).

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
     - Built. t_dec is one long delay gate with an and2 and an or2 (0.44 ns at fast, 0.75 ns at
       slow); the amplifier's output starts 1.9 to 3.5 ns after the close, after the next window
       opens. end_cases still misses at tt (3 fine, 5 coarse, CI run of commit 7755da2). Open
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
     - Open: the whole converter takes over an hour of CPU a run, so CI runs it at the typical
       corner only. The calibration loop runs in CI as a model (T8)
   * - R8
     - Bias settling too slow for four cycles
     - serious
     - Range switches diode width at fixed current, 8-cycle wait
     - ``cal`` bench prints ``bias_settling_pct`` at each count window
     - Built as a record outside CI (``make cal``): the closed loop on transistors takes about
       100 CPU-minutes (fine) and two CPU-hours (coarse) by a partial run's rate, and has not
       been run in full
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
     - t_dec shortened to one long delay gate and the comparators' trip to 0.9 to 1.7 ns after
       RESEN (commit 7755da2); at slow coarse the ta bench still gives no figure. Open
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
   * - T1
     - The time amplifier does not amplify: fine residues of 4.5 to 6.2 Td gave 19.8 to 21.5 Td
       (slope -0.73), a zero residue none, the coarse range none (series FIRED switch, main
       discharge waiting for its own comparator, mirrors out of saturation, drooping sink bias)
     - serious
     - Steering pairs above the capacitor, equal precharge of main and replica, both sinks
       started together, D timed by matched gated cells, each discharge held after its trip,
       mirrors saturated at 1.08 V, a stiff sink bias
     - ``ta`` bench, residues 0 to 4.5 Td reaching the amplifier, both ranges, every corner
     - Rebuilt: steering pairs, both sinks from RESEN to their own trip, held capacitors, a
       charge window closed four always-enabled cells after the tap fires, switch drivers of
       full-rail gates and one inverter a side on VON, sink cascodes of 4/0.5 um (``ta`` bench,
       schematic, tt: gain 2.05 fine, 1.48 coarse, where the stops near tap 8 give no residue
       below 3 Td and the largest runs past the half period; see doc/failures.md). Open, listed
   * - T2
     - No operating point at the slow corner: each comparator closes a loop around a floating
       capacitor
     - serious
     - Each discharge held after its trip until the next reset
     - ``trim`` and ``ta`` benches at the slow corner
     - Each capacitor is held after its comparator trips, and the ``ta`` and ``trim`` benches
       run at the slow corner with KLU (the ``tdc`` configuration). Without KLU (the
       ``tdc_stage`` configuration) the ``ta`` bench's transient operating point fails at the
       slow corner in both ranges on the present amplifier. Open, listed
   * - T3
     - gear at reltol 1e-4 moves intervals by 4 ps (0.8 LSB) against reltol 1e-5
     - serious
     - Options chosen by an interval error of at most 1 ps against trap at reltol 1e-5
     - ``make accuracy`` writes doc/accuracy.md
     - Built (``make accuracy``, doc/accuracy.md). gear at 1e-4 gives intervals 2.8 ps off the
       reference; gear at 3e-5 with KLU is within 1 ps at 1.4 times the CPU. The sign-off still
       runs gear at 1e-4 with KLU, because the tighter setting does not fit CI's time yet. Open,
       listed
   * - T4
     - A whole-converter run costs 35 CPU-minutes
     - serious
     - Fewer devices, no idle cycles beyond the logic's, KLU, a search that keeps its operating
       point
     - CPU of each bench in the README; a converter run at most 12 CPU-minutes
     - KLU adopted (10 % less CPU on six converter cycles). The rebuilt amplifier has 125 devices,
       about as many as before, and the gated cell grew from 10 to 24 devices for its dummies and
       clamps, so a whole-converter run now takes over an hour of CPU. The ramp bench runs its
       conversions in three transients side by side to bound the wall time. Open, listed
       (``converter_cpu``)
   * - T5
     - The fine cell is slow (61 ps fully on at slow) and the trim span narrow (1.62)
     - serious
     - Cell sized for speed, DAC span about 3.4, range ratio from measurement
     - ``line`` at three corners and codes 0, 16, 31; ``trim`` at three corners
     - Cell resized (5 attempts in doc/failures.md). The 4/16/16 um cell with switch dummies
       cost 2 mW of supply power, so the cell is back to 2/8/16 um with 0.5/1 um resets (60.0 ps
       at code 31 at slow, line bench); DAC span 3.38 at 7.7 % a code. The fine range needs more
       than code 31 at slow and less than code 0 at fast. Open, listed
   * - T6
     - The ta bench never gave the amplifier a residue below 4.5 Td
     - serious
     - Stimulus that stops the line at positions giving residues from 0 to 4.5 Td
     - The ``ta`` bench's printed residues
     - The bench times the taps from the line's own enable, corrects the stop positions at three
       aims, lets the first window settle unmeasured and alternates large and small residues.
       With RESEN from a replica of the select path (A1), residues of 1.1 to 4.5 Td and zero
       reach the amplifier at tt fine; none between zero and about 1 Td (fine) or 2 Td (coarse),
       because a held edge does not restart where it stopped (H1). Open, listed
       with the offset rows
   * - T7
     - The count targets carried the ring-to-line ratio measured at tt
     - serious
     - Nominal count 111 and a threshold of 114 in the controller and in the trim search
     - ``ring_against_line`` at every corner
     - Ratio removed; the controller and the trim search keep a bit while the count is at most 111
       (fine, since Z1) or 114 (coarse).
       The ring runs 8.3 % (tt) and 11.6 % (fast) slower than the line in the fine range. Open,
       listed
   * - T8
     - The calibration bench had left CI
     - serious
     - ``cal`` bench in CI at slow and fast, or the controller against the swept ring as a model
     - cal rows in CI
     - Back in CI as a model: the controller's RTL in Verilator against the ring periods swept on
       transistors in the same run. ``cal_error`` 0 and ``cal_steps`` 5 at slow and fast in
       both ranges (clean-clone CI run of commit 34b4421, schematic). A run takes 10 to 27
       CPU-minutes (the coarse sweeps 27), over the 15-minute budget. The closed loop on
       transistors is the record ``make cal``, not run in full. Open for the CPU, listed
   * - T9
     - A three-high cell's delay depends on when it last saw current (160 to 62 ps at tt on the
       coarse current)
     - serious
     - Inner nodes small against the load, or set to one level before every edge
     - ``line`` row ``line_memory``, cells fired 0.3 to 5 ns after enable, within 1 %
     - Inner-node clamps on the side that fires next; the switch dummies were removed for the
       supply power. ``line_memory`` is met in the fine range and misses in the coarse range
       (1.5 % slow, 1.9 % tt, 2.9 % fast). The ring now runs 6 to 8 % (fine) and 8 to 16 %
       (coarse) behind the line, whose cells start from clamped inner nodes. Open, listed
   * - V1
     - The fine LSB cannot be met at the slow corner (45.8 ps fully on gives 5.73 ps)
     - serious
     - Three recorded attempts on the best calibratable cell, then one bounded exploration
     - ``lsb_fine`` at slow; doc/failures.md
     - Five fine-cell attempts recorded (doc/failures.md); the kept cell is 59.8 ps at code 31 at
       slow. The bounded exploration of a skewed cell with a pulse ring is not run yet. Open,
       listed
   * - V2
     - A span of 3 leaves no spare codes
     - serious
     - Span about 3.4 (0.077 a code)
     - ``trim`` codes at every corner
     - Span 3.38 built; neither range has two spare codes at each end (slow to fast needs about 3.3
       in current). Open, listed
   * - V3
     - Keeping a bit at or below 111 always lands slow, by up to a step
     - serious
     - Threshold of 114, half a low-code step above the nominal count
     - ``cal_error``; the trim search uses the same rule
     - Fixed in the coarse range. The fine range keeps a bit at or below 111 since Z1, because
       its steps at fast are 3.0 % at most; the logic test checks every trial against each
       range's threshold
   * - V4
     - A converter run would first calibrate for 280 cycles
     - serious
     - Preload path (CAL_BYPASS with TRIM_IN) from the bench's own short search
     - ``ramp`` bench CPU
     - Built: the ramp loads its own search's code through CAL_BYPASS and TRIM_IN
   * - V5
     - The CI budget misses the 30-minute aim
     - serious
     - Closed loop at slow and fast only, model in the fine range only, 210 CPU-minutes in all
     - Whole CI's CPU and wall time in the README
     - Open: the 30 mismatch samples of the amplifier and the two converter runs alone pass
       210 CPU-minutes. Each bench's CPU is in the README's results table
   * - V6
     - Counting Q1 rising and adding the raw change of Q1 Q0 reads 114 for 110 cycles
     - minor
     - Count the 11 to 00 wrap
     - Logic test of the count
     - Fixed in the logic; covered by the logic test of the count
   * - A1
     - The charge window opens on RESEN but closes through the selector, the DONE gate and the
       switch driver, so 2 t_fix (at least 84 ps a gate at slow) adds 4.2 cells (fine, slow) to
       1.9 (fine, fast) of offset. At fine slow an input of 2 cells gives code 4, not 16, and the
       ramp deviates by 6.6 LSB
     - serious
     - Send the opening edge through a copy of the closing path (dummy select, the same AND gate
       and driver), with RESEN from the enable that restarts the line
     - ``ta`` at slow, tt and fast, both ranges, residues 0 to 4.5 Td; ``ramp`` at fine slow
     - Built: RESEN leaves through a replica of the selected path (restart inverter on ENB,
       tap-sized inverter, nor3, or3, and2 on RESUME), FIRED through the same and2, and the
       window's drivers are full-rail gates with one inverter on VON. A held edge still restarts
       about 1 Td (fine) to 2.2 Td (coarse) after the replica, which the replica cannot follow
       (H1).
       Open, listed
   * - A2
     - The gain is a PMOS-to-NMOS current ratio and the PMOS source has no cascode: 16/2 um
       units give 1.968 at slow and 2.014 at fast, 4/1 um units 1.87 at slow
     - serious
     - Cascoded PMOS mirror whose diode leg copies the output's operating point, capacitor
       swing kept inside the switch's saturation at slow
     - DC check of the source against the sink over the capacitor's swing; ``ta`` gain at every
       corner
     - The charge units' drain sits under the saturated steering switch on VON, which acts as
       their cascode, and the sink's cascodes are now 4/0.5 um. DC sweep of the capacitor node
       (tt, fine, operating points): charge current 1.98 to 2.00 times the sink's from 0.40 to 0.66 V.
       ``ta`` gain 2.004 at tt fine; the other corners miss (signoff/pending). Open, listed
   * - A3
     - The replica step is a fixed voltage and the comparator delay scales as 1/I, so at coarse
       fast a 4.5 Td residue ends stage 2's input at about 10.7 ns, after its window closes
     - serious
     - Switch the capacitor with RANGE so that the volts a Td stay equal; comparator bias not
       scaled with the range; comparator delay, step and t_fix as rows of the timing table
     - ``ta`` in the coarse range at slow and fast with a 4.5 Td residue: OUT falls 0.3 ns before
       the next window closes
     - Comparators now sense against a shared reference on VTH with no bias from the amplifier,
       so their delay is the same in both ranges (424 ps at tt, block bench). The capacitor is
       not switched with RANGE. With the faster comparator of commit 7755da2 the coarse gain is
       2.019 at tt and 2.053 at fast (CI). Open, listed
   * - A4
     - One NMOS and one PMOS pair set the gain, and 16/2 um units give 1.44 % gain sigma
     - serious
     - NMOS units of at least 500 um2, sinks switched on their drain side
     - ``ta_mismatch`` with 30 fixed-seed samples on the extracted stage
     - Open, listed with ta_mismatch
   * - A5
     - The two comparators' offsets add: 4.5 mV sigma main minus replica is 0.6 cell at coarse
       fast
     - minor
     - One comparator switched from the replica to the main capacitor, or auto-zero, or larger
       input devices
     - Mismatch run of ``ta`` at coarse fast: offset within 0.5 cell
     - Open, listed
   * - H1
     - A held line does not continue where it stopped: the switches' channel charge pushes
       partly switched outputs on at the stop and back at the restart, so no residue between 0
       and about 1 cell (fine) or 2 cells (coarse) reaches the amplifier, and the fine range's
       residue steps with a period of two cells
     - serious
     - Return the switch charge (devices whose gates move the other way) within the supply
       power and the fine cell's speed, or change the plan; find the fine range's steps (not the
       enable's slew: stronger drivers made them steeper)
     - ``make hold`` at tt in both ranges: dead zone within a quarter cell, slopes near 1
     - Measured, doc/failures.md: the kept cell leaves 1.15 (fine) and 1.91 (coarse) cells of
       dead zone; half-width dummies close it (0.23 and 0.25) at 1.6 times a stage cycle's
       energy, half-width switches with dummies at 1.09 times slow the fine cell to 44.3 ps at
       tt. Not adopted. Open, listed
   * - W1
     - The ramp converts while the bias settles: the trim code reached the pins 1.5 ns before the
       first START, VBN moved from 0.696 to 0.830 V over the first three conversions, and the
       ramp ignored VALID
     - serious
     - With CAL_BYPASS the logic loads RANGE and TRIM from COARSE and TRIM_IN in reset and
       passes them to the pins while reset is low, so VALID rises right after reset; d_cosim
       gives no outputs at the operating point, so the bench clock starts 60 ns in, once the
       bias has settled; the ramp prints VBN, VBP and VBT at its first and last conversion
     - ``tests/test_rtl_digital.py`` (preload on the pins in reset, VALID within five cycles);
       ``ramp`` prints invalid_samples and the bias levels
     - Built: the ramp in CI converted with invalid_samples 0. The bias's own settling misses
       10 ns (line bench, tt fine: 24 ns after a step from code 0, 56 ns after a step to code
       0), listed as bias_settle, and VBP moved from 0.419 to 0.414 V over the fine ramp
   * - W2
     - The fixed parts of the chain are cells apart, so small intervals clip
     - serious
     - STOP delayed by five gated cells and a closing cell under the load of cell 1; each TA's K
       from three always-enabled cells and one buffer, near the next head
     - ``stage`` bench offset at tt in both ranges; ``make front``
     - Open, listed (stage_offset, front_offset, end_cases). The front end copies the closing
       cell; the amplifiers' K does not yet hold the 1.4 fine cells that its pass gates add to
       the head
   * - W3
     - The closing cell's idle front slows the ring
     - serious
     - Each front a whole stack with its own starve devices; pass gates hold both idle
       line-front inverter devices off in ring mode
     - ``trim`` prints each ring stage's delay beside ring_against_line
     - Fixed: -1.1 to +1.5 % at every corner and range in the CI run of commit 451791c
   * - W4
     - A held edge does not restart where it stopped
     - serious
     - Matched complementary charge or matched EN and ENB drivers, within the lines' 1.3 mW
     - ``hold`` bench in CI, 17 stops over two cells, hold_spread_cells at most 0.04, and the
       energy of a stage cycle
     - Open after six recorded attempts (doc/failures.md): 0.42 cell fine and 0.37 coarse at
       2.6 pJ a stage cycle; listed as hold_spread
   * - W5
     - A bench can run without its device models: .spiceinit rewritten under a starting ngspice
     - serious
     - .spiceinit written through a temporary file and a rename, and only when it changes
     - ``tests/test_bench.py``: concurrent writers and readers never see a partial file
     - Fixed
   * - W6
     - The step cap is the print step
     - serious
     - Every tran line states its cap through one setting (TDC_STEP_CAP for the comparison)
     - ``make accuracy``: ta, trim and stage against trap at reltol 1e-5 with a 1 ps cap, into
       doc/accuracy.md
     - Built. The ta bench's 20 ps cap moved the gain by 0.68 % against the reference (over
       0.2 %); the trim and stage comparisons are not run yet. Listed as sim_options
   * - W7
     - The TA costs too much current, devices and settling
     - serious
     - Steered sources on VBT, one unit an eighth of the sum, comparators with their own load
       diodes, K from matched cells
     - ``ta``: gain, offsets, ta_static_ua and ta_settle_pct; device count in the README
     - CI run of commit 451791c (code 16, schematic): gain 1.977 at fast fine (met), 1.907 at
       tt fine, 0.78 at tt coarse, 0.000 at slow fine, where every output outlasts its window;
       25 uA static at tt fine (met); 63 devices against 60; VP 1.29 % off 10 ns after a trim
       step. CI run of commit 7755da2 (faster comparator, t_dec one gate): 1.924 tt fine, 2.019
       tt coarse (met), 1.860 fast fine, 2.053 fast coarse, 1.948 slow fine; 28.8 uA; VP 1.33 %.
       Open, listed
   * - W8
     - A newcomer cannot start or trust the results
     - minor
     - README gives the set-up command, each command's cost, and a short ``make run``;
       ta_block.sp runs under ``make ta-block``
     - A clean clone with an empty HOME runs the README's commands (.ci/run)
     - Fixed; the datasheet's status comes from the same run as the README's table
   * - W9
     - A measured figure that is not one: converter figures from samples with VALID low
     - serious
     - A ramp run with a sample whose VALID is low fails, after printing invalid_samples
     - ``tests/test_ramp.py``: runs with an invalid sample fail
     - Fixed
   * - X1
     - The held-edge budget of 0.1 cell breaks DNL and the ramp
     - serious
     - Budget 0.04 cell, 17 stops an eighth of a cell apart over two cells
     - ``hold`` row at most 0.04 cell
     - Built, the row misses (W4)
   * - X2
     - A binary DAC of equal units cannot hold Td within 4 % at its low codes
     - serious
     - Segmented DAC: four segments, a low-bit step that grows with the segment, a coarse base
     - ``trim`` prints trim_step_pct at its code
     - Fixed: at most 3.7 % at the calibrated code at every corner and range in the CI run of
       commit 451791c; the coarse LSB is met at every corner
   * - X3
     - A front end copying the enable driver counts it twice
     - serious
     - STOP copy of the head cells and the closing cell only; the stage's enable rise and fall
       matched within 0.1 cell
     - ``stage`` offset; front-end deck; the ramp's end cases
     - Open: front end +1.32 cells fine and +0.92 coarse against the head (``make front``, tt,
       code 16); the enable pair's rise and fall differ by 16 ps (0.35 fine cell), listed
   * - X4
     - The power split has no room for cancellation
     - serious
     - Lines within 1.3 mW with any cancellation, TAs at 60 uA, bias at 0.28 mW
     - ``hold`` prints hold_energy_pj; ``power`` on the ramp
     - Supply power 1.91 mW at tt fine on the ramp in CI (met); lines about 1.06 mW (estimate
       from 2.58 pJ a stage cycle), bias 0.255 mW
   * - X5
     - CI does not fit 60 minutes with 30-minute ramps
     - serious
     - Preloaded code from reset with no hold; end cases in a run of their own
     - Whole CI's wall time and each bench's CPU in the README
     - Open: a converter cycle costs about 3 CPU-minutes, so the ramp runs in three transients,
       and the whole CI took 78 minutes wall on 8 cores in the CI run of commit 9eecaa7
       (ci_time, converter_cpu, stage_cpu)
   * - Y1
     - Documents claimed more than runs held: bias settling, fine LSB at 1.08 V, fast-fine
       converter, trim drift, power, Icarus
     - minor
     - Statements narrowed
     - Datasheet, README, signoff/pending read against runs
     - Fixed in documents; rows pending
   * - Z1
     - At ss, 1.32 V, -20 C the fine search ends 5 codes from the best code (3 at sf): near the
       top codes the ring moves 0.35 to 0.8 % a code, so 114 sits up to five codes above 111
     - serious
     - Fine threshold 111, the nominal count; coarse keeps 114
     - ``cal`` in ``make crossed``; ``cal_error`` at slow and fast in CI
     - Fixed: cal_error 0 at ss, 1.32 V, -20 C (code 25) and 1 at sf (code 29, best 28),
       ``make crossed`` at commit a0a49ca, schematic with the controller's RTL
   * - Z2
     - With 114 the coarse search can end 3.4 % fast (fast_hot_low, code 6, -3.23 %), more than
       half a step and one count
     - minor
     - Budget restated: coarse -3.4 % to one step less 2.6 %; within Td 4 %
     - Search over every swept period table with every count phase
     - Restated (README, departures)
   * - Z3
     - Steps exceed the text's bounds: coarse 5.4 % (fast_passives_slow, codes 3 to 4), fine 3.0 %
       (fast_cold, codes 1 to 2)
     - minor
     - Budget the measured steps; the coarse steps alternate small and large, not evened out
     - ``trim`` delay step at every corner and crossing
     - Open, listed under crossed_corners
   * - Z4
     - With 111 the fine search can end up to 0.8 % fast (slow_cold_high, code 26)
     - minor
     - Bound stated as -0.8 % to one step and 0.1 %
     - Same search
     - Restated
   * - Z5
     - The plan's case for 114 (a 7 % fine step at fast) is not in the present sweeps, whose fine
       steps at fast are 3.0 % at most
     - minor
     - Cite the cases that reproduce (Z1)
     - None
     - Restated
   * - Z6
     - The coarse ring runs 4.0 % faster than its line at ff, 1.32 V, -20 C, twice the ring
       budget; with 8 % on the LSB the budget does not close there
     - serious
     - Match the ring to the line in the circuit; the threshold must not cancel it
     - ``ring_against_line`` in ``make crossed``
     - Open, listed under crossed_corners
   * - Z7
     - The fine range ends at the top of the DAC's span at tt (+0.11 %), ff, 1.08 V, 85 C
       (+0.86 %) and fs (+1.61 %), with no code to spare; extraction only slows the ring
     - minor
     - Widen the span with the fine cell (C1)
     - ``trim`` code at every corner and crossing, then on the extracted stage
     - Open, listed under crossed_corners
   * - Z8
     - The faster comparator's 1/0.13 um load mirrors mismatch beyond the precharge step, so
       some amplifiers give no output (ta_mismatch 23.6 %, tt fine)
     - serious
     - Load and diode of more area; 1/1 um gave 9.9 % outside CI
     - ``ta`` with 30 fixed-seed samples
     - Open, listed under ta_mismatch
   * - Z9
     - In the stage the fine-range gain reads 1.86 to 1.95 against 2.01 to 2.02 alone; the
       output follows the charge window with slope 1.83 at fast fine
     - serious
     - Not found yet
     - ``ta`` against ``ta_block`` at each corner
     - Open, listed under ta_gain
   * - Z10
     - Ramp codes fall at tt coarse and fast fine: the held edge's staircase and dead zone reach
       later stages
     - serious
     - Fix the held edge (H1)
     - ``ramp`` at tt; ``make ramp-fast-fine``
     - Open, listed under ramp_monotonic
