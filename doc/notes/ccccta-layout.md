# Core layout

![ccccta](../ccccta.png)

The picture is written from the GDS by layout/render.py (`make picture`), so it changes only when it is made again.

## Design

layout/ccccta.py draws the core with klayout.db and the kit's PCells (nmos, pmos, isolbox, cmim), one instance at a time, and writes build/gds/ccccta.gds (`make layout`). It reads the devices, sizes and nets from spice/ccccta.spice and places them by a fixed floorplan of 39 rows. The cell is 160.4 um wide and 258.9 um high.

From the bottom up the rows hold the O+ sink stacks, the OTA tails, the doublet, the translinear loop with the regulator's followers, the X mirrors, the loop bias, the O- sink stacks, the PMOS mirrors and loads, and the 25 um2 pole-splitting capacitor on top. The lower rungs of the sinks (0.6u/60u in two fingers, 121 um long) set the width.

- Matching. M1 and M3 are drawn as halves (1.5u/6u) in the order M1 M3 M3 M1, and M2 and M4 likewise (6u/2u halves), with a dummy at each end of the PMOS row. The doublet is two rows of 28 fingers of 1u/2u, the upper row turned by 180 degrees, with a dummy at each end, so every one of its four devices has its centroid in the middle. LVS merges the parallel fingers back.
- Wells. Each half of M1 has an isolbox of its own (12.18 x 6.6 um) and both halves of M3 share one (20.06 x 6.6 um), each with a p-tap on its source net and the n+ ring on vdd. M2 and M4 sit in n-wells on y and x, and the regulator pair in an n-well on ta.
- Ties. Every group of devices has a tap strip under it on its bulk net. The largest distance of N+ from a substrate tie (LU.b) is 9.05 um, at the 8 um followers.
- Routing. Rows come in pairs about a shared channel, the upper row mirrored. Each pin reaches its net's Metal3 track on Metal2 from the lower row and on Metal4 from the upper row. A net in more than one channel is joined by a Metal4 riser right of the rows. Risers share a column, and nets share a track, where their spans do not meet. Every net is labelled on its first track, ports also on the pin layer.

We changed the netlist in two places, and both leave the circuit the same:

| Change | Reason |
|---|---|
| xiso1 split in xiso1a and xiso1b, all isolboxes at their drawn size | the halves of M1 need a well each; an isolbox of 8 x 4 um cannot hold a 3u/6u device and its tap |
| doublet fingers of 1u in place of 2u (ng=22, 6, 6, 22) | an even count of each device, so the two rows are common-centroid |

The wire loads of spice/ccccta.spice are gone, since every bench now simulates the extraction.

## Extracted against schematic

The core's own figures do not move: core_law and ccccta_block agree with the schematic within 0.001 at every corner and setting they cover (README, Core layout). The channel's f0 falls by 1.4 to 3.0% at tt (`signoff sim signoff/hakea_band.toml f0_law --corner tt`, extracted core against the same run with `--schematic`): 1.008, 0.984, 0.976 and 0.939 of the law at 200 Hz, 1 kHz (upper range), 1 kHz (lower range) and 5 kHz, against 1.022, 1.004, 0.991 and 0.968. The pins of the two cores that sit on c1 carry 345 fF of wiring and those on c2 174 fF, 1.7 and 0.9% of the 20 pF, which by estimate accounts for about 1.3% at every setting. The rest grows with f0, so it comes from the inner nodes (d4 carries 216 fF, the OTA loads a and b 257 and 213 fF).

## Drawn n-wells of the loop PMOS

The channel places an n-well junction for M2 and M4 (ddnwpsub, 14 x 5 um each, an estimate). The drawn wells are:

| Well | Drawn | Area | Perimeter |
|---|---|---|---|
| M2, on y | two wells of 9.36 x 8.06 um, each with a dummy | 150.8 um2 | 69.6 um |
| M4, on x | one well of 9.36 x 8.06 um, both halves | 75.4 um2 | 34.8 um |
| regulator pair, on ta | one well of 9.36 x 5.06 um | 47.4 um2 | 28.8 um |

The well on ta has no junction in the channel yet.

## Extraction and LVS

Magic has no isolbox device, so signoff asks for the project's own extraction. layout/extract.py flattens the cell in Magic and extracts its devices and wiring capacitance, and takes the isolated wells from the kit's KLayout deck, which extracts one isolbox for each well with the well's net and the substrate's (build/pex/ccccta.spice). The kit's deck leaves nBuLay on a net of its own, so the buried layer is given the ring's net, vdd.

Magic writes a device for each finger. The extraction joins parallel fingers into one device with their widths, junction areas and perimeters summed, and names it as in the schematic where exactly one schematic device matches (all 114 do). Benches can then probe and alter devices of the extracted core by their schematic names, as the powerup bench does with xp4a, xn3au and xn3al. Every net is labelled in the layout, so inner nets keep their names too, which the channel's .nodeset on v(xdut.xcc1.g1) needs.

signoff's LVS refuses the schematic: "in the schematic, xiso1a uses isolbox, which is neither a defined subcircuit nor a device of the kit". This stands in signoff/pending as a 'tool:' row. The row lvs_isolbox stands in for it: layout/lvs.py matches the extraction against the schematic with netgen and the kit's setup, the isolbox instances by their nets.

## Failures met

- Minimum area of Metal3 and Metal4 (M3.d, M4.d, 0.144 um2) at the capacitor's via stacks. Cause: pads of 0.29 um. Fix: 0.4 um pads in every via stack.
- NWell space (NW.b, 0.62 um) between the n-wells of two PMOS rows of adjacent pairs, which were 0.5 um apart. Fix: 1 um between pairs.
- With port labels on the pin layer only, the kit's deck named no net and the own match failed on the isolboxes. Fix: ports are labelled on the text layer too.
- With the extracted core, f0_law at tt, 1 kHz of the upper range found no operating point (gmin and source stepping failed, then the transient fallback). Magic had written 87 capacitors of exactly zero. With every capacitor under 10 aF left out (154 of them), an operating-point run of the same deck converged by gmin stepping, and so did the whole bench, so the extraction now drops them (`ext2spice cthresh 0.01`).
