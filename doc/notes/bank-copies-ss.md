# Bias bank copies run high at ss, 0 C

## Failure

In the crossings run (`make crossings`, schematic with estimated wire loads) the biasbank_range bench gave ib_err_pct of +6.40% at ss, 1.32 V, 0 C with imaster at 35 nA and +5.36% at 175 nA, against the 2% of the ib_range row. With ss MOS and bcs passives at 1.2 V, 27 C it gave +5.94% and +4.93%. The fast crossings stay within 1.9%.

The same bench on the sign-off corners (`signoff sim signoff/hakea_band.toml biasbank_range --corner tt,ss_cold,ff_hot --at upper=1 --at top=0,1`) gives +2.92% and +2.13% at tt, +6.18% and +5.28% at ss_cold, and +0.25% and -1.70% at ff_hot. The row ib_range runs at ff_hot alone, so it does not show the miss.

## Cause

Every output of the bank (it1, it2, ix1, ix2, ifb) is off by the same amount, so the error sits in the NMOS copies of imaster and not in the PMOS banks. In a standalone operating point of the ss, 1.32 V, 0 C deck (35 nA), the bank feed xtb carried imaster/10 plus 6.1%, while the it2 output copied the PMOS bank diode within 0.06%.

The top rung of each NMOS sink is a finger of w=1u l=20u, and the master string is built from fingers of w=0.5u l=10u. The W/L is the same, but the two geometries do not carry the same current at ss, 0 C. In the same operating point, with xtb alone changed to fingers of w=0.5u l=10u, its copy fell from +6.1% to -35% (the other sinks on the shared rungs then take the difference).

## Fix

Every sink of the bank (the feed, the Q base group and the groups of q0 and q1) is now whole fingers of the master, eight w=0.5u l=10u rungs each, with no rungs shared: the feed and the q1 group two fingers, the Q base and q0 groups one. Their ratio to the master is then a count of fingers at every corner. The vrefx buffer's tail and sink were already built this way.

`signoff sim signoff/hakea_band.toml biasbank_range --corner ss_cold --at vdd=1.32` and `--corner tt,ss_cold,ff_hot`, with the change (schematic bank). Before: the sign-off run on commit 1a7ba77 for ss, 1.32 V, 0 C and ff_hot, the runs above for tt and ss_cold.

| Case | Before | After |
|---|---|---|
| ss, 1.32 V, 0 C (row ib_range_ss_hv) | +7.0 to +8.3% | -0.02 to +0.41% |
| tt | +2.13 to +2.92% | -0.38 to +0.01% |
| ss_cold | +5.28 to +6.18% | -0.10 to +0.18% |
| ff_hot (row ib_range) | -0.94 to +1.36% | -1.03 to +0.93% |

The gate current on nb moves only from 1.02% to 0.99% at ff_hot (doc/notes/gate-current.md). A Q group is now one finger of 40 um2 of gate where its top had been 70 um2, and q_mismatch at tt, 5 kHz (`signoff sim ... q_mismatch --corner tt --at upper=1 --at top=1 --samples 50`, extracted core, with the vref decoupling) gives Q of 1.71 to 2.04 with sigma/mean 3.7%.

`make crossings` on commit 773e352 (schematic, doc/crossings.md) gives ib_range of -1.20 to +0.41% over the four crossings, where the run of commit fc6b62c gave -1.87 to +6.40%.
