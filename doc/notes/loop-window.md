# Loop window at ss_cold and loop diodes at ff_hot

The translinear loop has to fit two extremes. At ss_cold (ss, 1.08 V, 0 C) the stack from vdd to vss is tallest, at the top of the upper range (I_x = 16.5 nA, 38 nA in M3 or M4 at the signal peak). At ff_hot (ff, 1.32 V, 70 C) an NMOS at a few nA sits near V_GS = 0, so a diode-connected NMOS runs in triode. Device figures below are from the `devices` bench on single kit devices (`signoff sim signoff/hakea_band.toml devices --corner CORNER`), node voltages from the operating point of the `vds_margin` deck at ss_cold, top of the upper range, both on the schematic.

## Single devices

| Device | tt | ss_cold | ff_hot |
|---|---|---|---|
| NMOS w=1u l=6u diode at 1 nA, bulk on source | 79 mV | 147 mV | 17 mV |
| Loop NMOS w=3u l=6u at 3.3 nA, saturated at V_DS = 0.3 V | 67 mV | 134 mV | -18 mV |
| Self-cascoded NMOS unit (2.4u/30u over 0.3u/60u) as a diode at 3.3 nA | 201 mV | 260 mV | 132 mV |
| The same unit's copy at 0.68 V against the diode | +1.5% | +0.9% | +4.5% |
| P3 (w=4u l=2u ng=5) as a diode at 38 nA, V_SG | 283 mV | 355 mV | 190 mV |
| N4 unit (1.2u/15u over 0.3u/30u) as a diode at 38 nA | 334 mV | 387 mV | 276 mV |
| NMOS w=1u l=10u, current gain from V_DS = 0.15 V to 1 V | 42% | 45% | 38% |

4 U_T is 118 mV at 70 C and 94 mV at 0 C.

## The first loop

M1 and M2 were diodes on Y, M3 sat under a cascode driven from a replica diode on M1, and the M2 sink was a stacked-diode cascode. Its loop current ran down to 0.66 nA at the bottom of the lower range.

- At ff_hot M1 sat at V_GS = V_DS of about 17 mV, and M3 at V_DS = V_GS3, so the triode slope of M3 added to the exponential one and Rx came to 0.38 of the law at 200 Hz.
- At ss_cold the stack left about 0.3 V of window at 1.08 V, and the replica diode on M1, the cascode of M3 and the cascoded M2 sink spent it. vref sat at 0.498 V and the worst V_DS margin was -102 mV.

No fixed W/L serves both ends: saturating a diode at 0.66 nA at ff_hot needs more than 120 mV of V_GS, which puts the same device deep in moderate inversion at 38 nA at ss_cold.

## The fix

Three changes work together.

- The bias bank feeds the cores at the upper range's currents in both ranges, and each core divides its outputs by five in the lower range with PMOS fingers. The loop current then never falls below 3.3 nA, where the self-cascoded NMOS unit sits at 132 mV at ff_hot and copies within 4.5%.
- M1 is no longer a diode. Its drain is fed by the I_x source and held by an amplifier at r1, a replica of the P3 level at I_x, while its gate goes wherever that takes. At ff_hot the gate sits below the drain (M1 needs -18 mV of V_GS at 3.3 nA), at ss_cold above it. M1 and M3 then see the same V_DS at every corner with no cascode on M3.
- Every cascode in the loop and in the Y stack is gone. M2 stays a diode, because the PMOS drain dependence is under 1% and M2 (w=12u l=2u) sits at 2.7 U_T at 3.3 nA at ff_hot.

Window at ss_cold, top of the upper range (schematic, operating point of `vds_margin`):

| Node | Voltage | Set by |
|---|---|---|
| d3, d1, r1 | 0.756 to 0.758 V | vdd - V_SG(P3) |
| g1 | 0.716 V | the regulator |
| ta | 0.851 V | followers and PMOS pair of the regulator |
| vref, vrefx, c1 | 0.540 V | the replica stack of the bias bank |
| d4 | 0.313 V | N4 |
| g2 | 0.244 V | c1 - V_SG(M2) |

X and Y then have 0.2 V below the P3 level and 0.23 V above d4. The tightest devices are the output rung of the I_x sink under M2 (its V_DS is g2 less the mid node of the unit, 0.12 V) and the output device of the regulator, whose V_SD is ta - g1. vref moves both in opposite directions, so the bank lifts vref about 40 mV above the centre of the X window by a longer lower splitting diode.

## Status

On the schematic of this core, before it was drawn, vds_margin (48 instants over a period at the measured f0) gives +4.2 mV at ss_cold and +21.7 mV at tt at the worst setting, and f0_law comes to 0.88 to 0.95 at ss_cold and 1.02 to 1.12 at ff_hot (`signoff sim signoff/hakea_band.toml BENCH --corner CORNER`, both ends of both ranges, runs `--out build/vds_ss2`, `build/vds_tt`, `build/f0_ss` and `build/f0_ff`). At ff_hot vds_margin is still missed by the bank's top rungs and the regulator's PMOS sources (doc/notes/vds-margin-ff-hot.md). The figures on the drawn core are in the README.
