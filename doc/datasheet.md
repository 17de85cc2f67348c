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
TRIM_IN from the start of reset, and the first conversion after reset is valid. The bias then
needs up to about 56 ns (tt, fine range) to settle after the code changes, so a system that
loads a new code this way must wait that long before it converts.

| Condition | Code |
|---|---|
| STOP before START, or no edges | 0 |
| START without STOP in the window, or an interval beyond full scale | 63 |

## Status

This circuit is not signed off. Its figures come from the clean-clone CI run named in the README
(schematic), and every row that is not met stands in signoff/pending with its figure.

- The coarse LSB after trim is met at every corner (19.7 to 20.1 ps), and the fine LSB at tt and
  fast (4.90 and 4.80 ps). At the slow corner the fine cell cannot reach 40 ps (7.59 ps LSB).
- The ring runs within 1.5 % of the line at every corner and range, and the trim DAC's delay
  step at the calibrated code is at most 3.7 %.
- Calibration meets its rows at the slow and fast corners in both ranges on the controller model.
- The time amplifier meets its gain only at the fast corner in the fine range (1.977; 1.907 at
  tt), because at the lower currents its output outlasts its window, and a held line restarts
  up to 0.45 cell away from where it stopped. The
  converter therefore does not yet convert: the figures of the ramp are in the README.
