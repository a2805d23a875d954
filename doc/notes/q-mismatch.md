# Q spread over mismatch

## Failure

With Q set to 2, the 200 mismatch samples of `q_mismatch` at tt (50 at each end of each range) span 1.497 to 2.376, with a sigma near 0.2, and one sample at 200 Hz falls below 1.5; the sign-off run of .ci/run gives the same 1.497 to 2.376 (`signoff sim signoff/hakea_band.toml q_mismatch --corner tt --at upper=0,1 --at top=0,1`, schematic). The plan budgets a sigma of about 5%. These figures are from the core before it divided by a true fifth, with the bank's NMOS rungs single.

## Attempts

1. The NMOS mirror bottoms of the core were made four times wider (20 to 40 um2) and the OTA loads 32 um2. In the same q_mismatch run on that schematic, in 19 of the 200 samples the operating point then failed or landed on a state with c1 at -0.92 V, where no band-pass is found. The change was taken back. That state is not clamped in the schematic because the PMOS loop devices with bulk on source have no n-well diode to the substrate.
2. Only the OTA side was enlarged: the tail copies and the output mirrors of OTA1 to 20 to 40 um2 and the PMOS loads to 32 um2, with the CCCII mirrors as they were. One of 50 samples at 200 Hz found no operating point (schematic, `signoff sim signoff/hakea_band.toml q_mismatch --corner tt --at upper=0 --at top=0`), so the spread could not be judged, and the change was taken back.

## Where the spread comes from

benches/mismatch_groups.py writes a copy of the project in which the two cores are cells of their own and every MOS device outside one group gets mm_ok=0, so that only that group keeps its mismatch. The samples keep their seeds, but a copy does not draw the same numbers as the full run: a device with mm_ok=0 appears to draw nothing, so every later device takes a shifted draw (found while tracing THD over mismatch, in the note on that subject, where only the follower, the first cell, matched the full run sample by sample). The group rows below are therefore independent sets of samples, and only their spreads compare. Each row below is `python3 benches/mismatch_groups.py DEST GROUP`, then `signoff sim signoff/hakea_band.toml q_mismatch --corner tt --at upper=0 --at top=0 --samples N` in DEST (schematic, tt, 200 Hz, Q code 1). These runs were made before the new well junctions, which leave Q unchanged (below). The core groups are the OTA (input pairs, loads and output mirrors, tail and output sinks, with their switches) and the CCCII (everything else in the core: translinear loop, loop bias, M1 regulator, X mirrors, Z division).

| Group with mismatch | Samples | Q range | sigma/mean |
|---|---|---|---|
| all (first cut of the bank) | 30 | 1.763 to 2.225 | 4.84% |
| OTA of core 1 | 30 | 1.815 to 2.097 | 3.43% |
| bias bank, first cut | 30 | 1.892 to 2.149 | 2.72% |
| CCCII of core 2 | 30 | 1.903 to 2.103 | 2.43% |
| OTA of core 2 | 30 | 1.938 to 2.077 | 1.58% |
| CCCII of core 1 | 30 | 1.943 to 2.005 | 0.79% |
| follower | 20 | 1.984 to 2.003 | 0.28% |
| none | 20 | 1.999 to 2.000 | 0.01% |
| bias bank, sinks and pq mirror enlarged (below) | 30 | 1.939 to 2.064 | 1.88% |

The variances of the groups add up to 21% more than that of the full run, which is within the scatter of 30 samples. Q = 4/N follows it1 fully and the product it2 ix2 by its square root, and the groups rank as that predicts: OTA1 sets the damping of c1, and the CCCII and OTA of core 2 set the other integrator. CCCII 1 and the follower carry only the input path.

An earlier set of such runs marked the devices outside the group by appending mm_ok=0 to each line, and on a line that ends in a ; comment the parameter fell into the comment. Those devices kept their mismatch, which is why that set found 0.95% with every group off. The script places the parameter ahead of the comment.

Inside OTA1 (same run, 30 samples, with a pattern on the device names):

| OTA1 devices with mismatch | sigma/mean |
|---|---|
| input pairs (xma1, xma2, xmb1, xmb2) | 1.86% |
| loads and output mirrors (xpa, xpb and their switches) | 2.30% |
| tail and output sinks (xnt, xnop, xnon and their switches) | 1.98% |

## Well junctions

Every PMOS whose n-well is off the supply now has a junction to the substrate. The kit's diode library has no plain n-well diode, so the junction is the kit's ddnwpsub (deep n-well to substrate), the nearest model, with its area and perimeter taken from the well. A well is the device's active area plus the kit's NW.c enclosure of 0.31u on every side, with its fingers in one row and no tap (active length is ng l plus 0.34u at each end and 0.38u between fingers). The sign-off refuses ddnwpsub inside a cell, so all the junctions sit in spice/hakea_band.spice, and the two wells on inner nodes (va of the bank, mid of the follower) come out on pins.

| Junction | Well on | Device | Well (w x l) |
|---|---|---|---|
| xjy1, xjx1, xjy2, xjx2 | y and x of each core | M2, M4 (12u/2u) | 14u x 5u, an estimate until the core is drawn |
| xjva | bank_va | xve1 (0.15u/10u) | 0.77u x 11.3u |
| xjvref | vref | xve2 (0.15u/90u) | 0.77u x 91.3u |
| xjmid | fol_mid | xl2 (1.2u/0.6u, 2 fingers) | 1.22u x 2.88u |
| xjiin | iin | xm1 (24u/0.6u, 40 fingers) | 1.22u x 40.12u |

The junctions do not move Q: the all-on run at 200 Hz gives the same 50 values with and without them. No sample of the runs below rests on the c1 = -0.92 V state. The bench prints c1 at the operating point (c1_v), and every sample lies between 0.639 V and 0.655 V.

## Fix in the bank

The bank's share came from the tops of the NMOS sinks that set it1 and it2 (xtq, xt0, xt1 and the bank feed xtb, 1u/20u per imaster/20) and from the PMOS mirror of it1 (pq). The sink tops are now 0.88u/40u fingers, 3.5 times the area. They share the lower seven rungs of their stack, and at 40u and the same W/L they took about 2.7% more of its current than at 20u, so their width was trimmed by 12%. ib_range at ff_hot then stays inside its 2% (-0.94 to +1.35%, `signoff sim signoff/hakea_band.toml biasbank_range --corner ff_hot --at upper=0,1 --at top=0,1`, schematic). At tt the same bench gives +3.5 to +4.7%, against +2.1 to +2.9% before.

With the pq mirror doubled as well (16 and 30 fingers), the bank's share fell from 2.72% to 1.88% (table above). That mirror was taken back to 8 and 15 fingers, because with it the operating point of the channel at ff_hot, bottom of the upper range, Q code 0 was no longer found (`gate_leak` and `f0_vs_q` at that setting), while with the sinks alone both converge. The bank's share with the sinks alone was not run on its own. By the area law it lies near 2.1% (an estimate), with the pq mirror as its largest part.

The gate current on nb rises from 1.00% to 1.02% of the master current at ff_hot (`gate_leak`).

The sinks have since been rebuilt from whole master fingers, because the 40u tops on shared rungs ran 6 to 8% high at ss, 0 C (the note on bank copies at ss, 0 C). A Q group is now one or two fingers of eight w=0.5u l=10u rungs. With them q_mismatch at tt gives 1.710 to 2.258 over 200 samples and q_spread 3.7 to 5.6% (`signoff sim signoff/hakea_band.toml q_mismatch --corner tt --samples 50`, commit 40a7eb8, extracted cores).

## What the core would need

The core is frozen while it is drawn, so its devices were only tried on a copy. With the input pairs of both OTAs at four times their area (44u/4u and 12u/4u) and the loads and output mirrors at twice their area (W and L 1.4 times larger), the first 30 samples at 200 Hz give 4.31% against 4.51% for the same samples without them (both on the bank with its sinks and pq mirror enlarged). The larger loads add phase lag at 5 kHz, where Q without mismatch rises from 2.14 to 2.23 (`--samples 0`). The three parts of OTA1 weigh about the same, so a useful cut needs all of them, the tail and output sinks included, and the CCCII of core 2 next (2.4%). None of this is needed for the row at present.

## Results

Schematic, tt, Q code 1, 50 samples a setting, final bank (sink tops enlarged, pq mirror at its first size). The lower range and the 5 kHz setting come from `signoff sim signoff/hakea_band.toml q_mismatch --corner tt --at upper=0,1 --at top=0,1` and `... --at upper=0,1 --at top=1`. The first run was stopped after 27 samples of the upper range's bottom setting.

| Setting | Samples run | With a figure | Q range | Mean | sigma/mean (q_spread) |
|---|---|---|---|---|---|
| 200 Hz (lower range, bottom) | 50 | 50 | 1.778 to 2.164 | 1.993 | 4.60% |
| 1 kHz (upper range, bottom) | 27 | 22 | 1.971 to 2.272 | 2.098 | 3.87% |
| 1 kHz (lower range, top) | 50 | 50 | 1.866 to 2.235 | 2.045 | 3.93% |
| 5 kHz (upper range, top) | 50 | 50 | 1.968 to 2.343 | 2.136 | 3.94% |

The same runs with the pq mirror doubled as well, all 200 samples:

| Setting | With a figure | Q range | Mean | sigma/mean |
|---|---|---|---|---|
| 200 Hz | 50 | 1.798 to 2.184 | 1.993 | 4.60% |
| 1 kHz, upper range | 48 | 1.928 to 2.295 | 2.075 | 4.32% |
| 1 kHz, lower range | 50 | 1.885 to 2.221 | 2.045 | 3.97% |
| 5 kHz | 50 | 1.987 to 2.364 | 2.136 | 4.09% |

Every sample with a figure lies within 1.5 to 2.7, at least 0.27 above the lower limit and 0.33 below the upper one, and c1 rests between 0.639 V and 0.655 V in all of them. Q without mismatch is 2.00, 2.07, 2.05 and 2.14 at the four settings (`--samples 0`), so the upper range sits a little high. q_spread prints in every such run as the sigma/mean of the samples.

At the bottom of the upper range some samples find no operating point (5 of 27 in the final run, samples 4, 7, 9, 19 and 23, and 2 of 50 with the pq mirror doubled): gmin and source stepping fail and the transient start ends in "timestep too small". This is not new: the same bench on the schematic without the resized bank and the new junctions failed in 2 of the first 7 samples at that setting (`--samples 7`). In a standalone run of sample 7 (pq mirror doubled) the operating point is found, and Q is 1.995, when rshunt is 1e11 instead of 1e12. Without the .nodeset on the d1 nodes it still fails. The sign-off options were left as they are.

## Status

Met on the extracted core. In the sign-off run of 24 December 2026 on commit 1a7ba77 (`signoff run signoff/hakea_band.toml`, both cores extracted, 50 samples at each of the four settings at tt), all 200 samples found an operating point and Q lies within 1.771 to 2.254, with sigma/mean of 3.6 to 4.7% (stretch row q_spread). The non-converging samples above were met on the schematic before the core was drawn, and their cause was not found. The largest remaining shares are in the core (OTA1 3.4%, CCCII of core 2 2.4%).
