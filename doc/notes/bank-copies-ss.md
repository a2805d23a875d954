# Bias bank copies run high at ss, 0 C

## Failure

In the crossings run (`make crossings`, schematic with estimated wire loads) the biasbank_range bench gave ib_err_pct of +6.40% at ss, 1.32 V, 0 C with imaster at 35 nA and +5.36% at 175 nA, against the 2% of the ib_range row. With ss MOS and bcs passives at 1.2 V, 27 C it gave +5.94% and +4.93%. The fast crossings stay within 1.9%.

The same bench on the sign-off corners (`signoff sim signoff/hakea_band.toml biasbank_range --corner tt,ss_cold,ff_hot --at upper=1 --at top=0,1`) gives +2.92% and +2.13% at tt, +6.18% and +5.28% at ss_cold, and +0.25% and -1.70% at ff_hot. The row ib_range runs at ff_hot alone, so it does not show the miss.

## Cause

Every output of the bank (it1, it2, ix1, ix2, ifb) is off by the same amount, so the error sits in the NMOS copies of imaster and not in the PMOS banks. In a standalone operating point of the ss, 1.32 V, 0 C deck (35 nA), the bank feed xtb carried imaster/10 plus 6.1%, while the it2 output copied the PMOS bank diode within 0.06%.

The top rung of each NMOS sink is a finger of w=1u l=20u, and the master string is built from fingers of w=0.5u l=10u. The W/L is the same, but the two geometries do not carry the same current at ss, 0 C. In the same operating point, with xtb alone changed to fingers of w=0.5u l=10u, its copy fell from +6.1% to -35% (the other sinks on the shared rungs then take the difference).

## Fix

Not made yet. The top rung of each sink should be the master's own finger (w=0.5u l=10u), so that every sink string repeats the master string. The case is kept as the row ib_range_ss_hv (ss_cold corner at 1.32 V) and stands in the pending list until it is met.

## Fix tried, not in this revision

Every sink made of whole master fingers (eight w=0.5u l=10u rungs each, no shared rungs: the feed and the q1 group two fingers, the Q base and q0 groups one) gave -0.02 to +0.41% at ss, 1.32 V, 0 C, -0.38 to +0.01% at tt and -1.03 to +0.93% at ff_hot (`signoff sim signoff/hakea_band.toml biasbank_range` on the circuit of commit 773e352, schematic bank), and all four crossings within -1.20 to +0.41% (`make crossings` on 773e352, schematic). In the sign-off run of .ci/run on that revision (a5f3a5e) the channel then found no operating point for f0_vs_q at ss_cold, 5 kHz, Q code 3, where this revision's bank converges, so the change was taken back. The operating point of the new bank at ss_cold with all Q groups on is the next thing to look at.
