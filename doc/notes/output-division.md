# Division by five in the cores

## Design

In the lower range each core divides by five every output that sets a filter coefficient, while its loop and its OTA run at the upper range's currents. PMOS outputs keep two of ten fingers and steer the other eight to vss. NMOS outputs switch from one unit (two units for the OTA sinks) to five equal units in series on the same gate.

## Failure

The first divided core put one unit against a string of five narrower rungs, and the string carried 0.71 of a fifth instead of one fifth at tt (`devices` bench, single kit devices). We first read this as a property of series rungs in the kit's model, and sized around it.

## Cause

The rungs of that string were narrower than the unit's own rungs. A string of equal rungs on one gate behaves as one device of five times the length in weak inversion, and the narrow fingers carried their own width dependence of the threshold (the narrow-width effect), which moved the ratio by 29%.

## Fix

Every string is now built from exactly the unit's own rungs (w=0.6u l=7.5u over w=0.3u l=30u for the X mirrors, w=4.8u l=30u ng=2 over w=0.6u l=60u ng=2 for the OTA sinks). The `devices` bench, which puts five equal rungs (w=0.6u l=60u) in series against one, gives fifth_ratio = 0.994 to 1.006 at tt, ss_cold and ff_hot (single kit devices, `signoff sim signoff/hakea_band.toml devices --corner CORNER`). The core comments carry the corrected reason.
