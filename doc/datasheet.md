# TDC datasheet (schematic, not signed off)

The converter measures the interval from a rising START edge to a rising STOP edge and gives a
6-bit code three clock cycles later. All figures here come from the schematic at the corners of
the sign-off configuration; none comes from a drawn layout yet. The measured table, with the
run that made each figure, is in the README.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz sample clock |
| START, STOP | in | interval edges, rising; START accepted from 1.5 ns after CLK rises in this cut |
| IREF | in | 20 uA reference current into the pin |
| COARSE | in | 0 fine range (5 ps LSB), 1 coarse range (20 ps LSB) |
| RST_N | in | low restarts calibration of both ranges |
| CODE[5:0] | out | conversion result |
| VALID | out | high for codes of calibrated, unmixed samples |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operation

After RST_N the controller closes stage 1 into a ring, binary-searches the 5-bit trim code of
the selected range by counting ring cycles over 8 (fine) or 32 (coarse) clock cycles, then
does the same for the other range. VALID rises once both codes are held. A change of COARSE
switches range and code at a cycle boundary, and VALID stays low for the samples in flight and
16 cycles after.

With CAL_BYPASS high the controller skips the search: RANGE follows COARSE and TRIM follows
TRIM_IN from the start of reset, and the first conversion after reset is valid. The bias must
settle after the code changes before a conversion is exact. The line bench gives up to about
56 ns (tt, fine range) to 0.2 %, but it loads the bias with one line of cells only. With the
whole converter as its load the fine-range bias settles several times more slowly, and 56 ns is
not enough.

The trim sets the LSB at the supply and temperature of the calibration and holds the code until
RST_N, so a system must restart calibration after its supply or temperature has moved.

| Condition | Code |
|---|---|
| STOP before START, or no edges | 0 |
| START without STOP in the window, or an interval beyond full scale | 63 |

## Status

This circuit is not signed off. Its figures come from the clean-clone CI run named in the README
(schematic), and every row that is not met stands in signoff/pending with its figure.

- The coarse LSB after trim is met at the three corners of the configuration (19.7 to 20.1 ps).
  The fine LSB is met at the tt and fast corners as the configuration defines them (1.2 V and
  27 C, 1.32 V and 85 C: 4.90 and 4.92 ps). It fails at 1.08 V on typical transistors as well
  as on slow ones (7.59 ps at the slow corner), because code 31 still leaves the fine cell
  slower than 40 ps there.
- The ring runs within 1.5 % of the line at every corner and range, and the trim DAC's delay
  step at the calibrated code is at most 3.7 %.
- Calibration meets its rows at the slow and fast corners in both ranges on the controller model,
  and ends within one code of the best code at the eight crossings of records/crossed.toml
  (`make crossed`, doc/crossed_corners.md).
- At those crossings (ss at 1.32 V, ff at 1.08 V, ss at 85 C, ff at -20 C, each extreme with the
  other passives, sf and fs) the coarse LSB after trim is met everywhere and the fine LSB
  wherever the transistors are not slow at 1.08 V (7.47 and 7.59 ps there). The fine range needs
  code 31, the top of the DAC, at ff with 1.08 V and 85 C and at fs. The coarse ring runs 4.0 %
  faster than its line at ff, 1.32 V, -20 C. The amplifier (rerun on the present circuits: its
  gain within its row at six of fifteen runs, the coarse outputs cut at ss, 1.08 V, 85 C), the
  held edge and the line's memory miss rows there as at the locked corners.
- At trim code 16 every time-amplifier output now ends before the next window closes wherever
  the ta bench gives a figure (not at slow coarse), and the
  amplifier meets its gain at tt in the coarse range (2.019); it reads 1.86 to 1.95 in the fine
  range and 2.053 at fast coarse, and its gain mismatch is far over its row (23.6 % sigma over
  mean at tt fine). A held line restarts up to 0.45 cell away from where it stopped.
- The whole converter at tt meets its code gain in both ranges (0.927 fine, 0.958 coarse), but
  its codes are neither linear (2.86 and 6.72 LSB from the line) nor right at the end cases, and
  the coarse ramp has one falling step. At the fast corner in the fine range, at its trim code 2
  (`make ramp-fast-fine`, outside CI, schematic), the code gain is 0.943, but the codes fall once
  (16 then 14) and lie up to 7.17 LSB from the line. The figures of the tt ramps are in the README.
