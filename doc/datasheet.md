# TDC datasheet (first circuit, schematic)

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

| Condition | Code |
|---|---|
| STOP before START, or no edges | 0 |
| START without STOP in the window, or an interval beyond full scale | 63 |

## Status

This circuit is not signed off. Its supply power at tt in the fine range is 1.72 mW (ramp
bench, schematic), within the 2 mW limit. The time amplifier runs on a third of the
trimmed sum in the fine range to stay within the power limit, and at that current it meets its
gain only at the slow corner in the fine range; its zero-residue output drifts from one
conversion to the next, and the coarse range misses. The fine LSB after trim is met at the
typical corner only, and the coarse LSB at the slow corner only, because the ring runs 8 to 16 %
behind the line in the coarse range. Calibration meets its rows at the slow and fast corners in
both ranges on the controller model. The open items, each with its figure, are in
signoff/pending, and the measured table with the run that made each figure is in the README.
