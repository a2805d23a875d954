# Gate tunnelling in the PMOS banks of the bias bank

## Failure

The first cut of the bias bank built its PMOS fingers from three w=0.5u l=10u rungs, fed the bank diode with imaster/20 on eight fingers and used w=1u l=0.5u steering switches. In standalone runs of benches/biasbank_range.sp on the schematic at ff, 1.32 V, 70 C, ib_err_pct came out at -1.95 (upper range, 175 nA), -1.75 (lower, 175 nA), +1.92 (upper, 35 nA) and +2.92 (lower, 35 nA), against the 2% that the sign-off row allows. Those runs were not kept.

## Cause

Gate current through the thin oxide, in two forms.

The gate currents below come from the same runs.

- At 175 nA, 159 pA of the 8.7 nA bank feed went into the gates of the 98 fingers on the bank gate line, so the diode and every copy ran 1.8% low.
- At 35 nA the output pins sit near 0.04 V, so the bottom rung of every output finger and every off pin switch has about 1.1 V from gate to drain. Tunnelling there adds about 1.5 pA per finger, and the off switch put 9 pA into ix1 (1.4% of 0.66 nA in the lower range).

Both terms scale with gate width and area, not with the drain current.

## Fix

- Rungs of w=0.15u l=10u. They carry about half the current of a w=0.5u rung, so the fingers stay healthy at 35 nA, ff, 70 C, with a third of the gate area.
- Steering switches of w=0.15u l=0.3u.
- The bank diode takes imaster/10 on 16 fingers, which halves the share of the gate current.

After the fix the same bench gives ib_err_pct from -0.80 to +0.63% at ff, 70 C and within 0.41% at tt and ss (schematic, before the vrefx buffer was widened). With the wider buffer the sign-off run of .ci/run gives -1.09 to +0.43% at ff_hot (row ib_range).
