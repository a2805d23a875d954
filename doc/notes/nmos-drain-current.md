# NMOS copies off by 20 to 45% in weak inversion

## Failure

The first core used plain NMOS mirrors. In a standalone ngspice run of that revision's schematic at tt, at the bottom of the lower range (I_x = 0.66 nA), the loop-bias copies came out 19% and 44% high, the quiescent X current was 75% of I_x, and Rx was 37% below n U_T/(2 I_x).

## Cause

In weak inversion the sg13_lv NMOS carries about 40% more current at V_DS = 1.0 V than at 0.15 V for the same V_GS, even at L = 10 um. The `devices` bench, which simulates single kit devices, prints this as nmos_drain_gain_pct (42.4% at tt, 44.8% at ss_cold, 38.3% at ff_hot, from `signoff sim signoff/hakea_band.toml devices`). A diode at 0.1 V and its copy at 0.5 to 1.0 V therefore disagree by 20 to 45%. The PMOS changes by less than 1% over the same span.

## Fix

- Every NMOS copy is a stacked-diode cascode: the input is a cascode diode over a bottom diode, and each output repeats the pair, so that input and output bottoms see the same V_DS.
- M3 is cascoded by a device whose gate comes from a replica diode stacked on M1. M3 then sits at the V_DS of M1, so the drain dependence and the triode factor of the diode cancel inside the loop.
- PMOS copies stay simple.

With the fix the core block bench gives (schematic, `signoff sim signoff/hakea_band.toml ccccta_block --corner tt --at upper=0,1 --at top=0,1`) Z tracking within 1.3% and an X offset of 0.7 to 4.6% of I_x at every setting. Rx comes to 0.83 of the law at 200 Hz, 0.99 at 1 kHz and 1.07 at 5 kHz. The low end is the triode slope of M1 and M3, whose V_GS is only about 70 mV at 0.66 nA: the slope of the diode adds to the exponential one, so Rx falls. The stretch row core_rx prints this.

The standalone run of the first revision was not kept.
