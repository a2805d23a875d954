# NMOS diodes in triode at ff_hot

## Failure

At ff, 70 C a diode-connected sg13_lv NMOS with W/L = 1/6 and bulk on source sits at V_GS = V_DS = 17 mV at 1 nA (`devices` bench on a single kit device, nmos_vgs_1na_mv, `signoff sim signoff/hakea_band.toml devices --corner ff_hot`). A diode needs about 4 U_T (118 mV at 70 C) to be saturated, so every NMOS diode of the channel that carries about a nanoamp runs in triode there. The same diode gives 79 mV at tt and 147 mV at ss_cold in the same bench.

## Cause

The lv NMOS threshold is low, and at 70 C the device leaks about 10 nA per square at V_GS = 0. A mirror device wide enough for weak inversion at the top of the span (16.5 nA of loop current, 38 nA at the signal peak) has nearly no V_GS left at the bottom (0.66 nA).

## Status

Open. Inside the loop the cascode of M3 copies the V_DS of M1, so a triode M1 no longer unbalances the loop, but Rx falls because the triode slope adds to the exponential one. The level shift that the review proposes (drain held above the gate so that V_DS stays above 4 U_T) is not built yet, and it must fit the window at ss_cold, where the same devices need 150 to 230 mV more. The corner rows show the effect at ff_hot, 200 Hz, in the sign-off run of .ci/run on the schematic: f0_law comes to 1.97, and f0_vs_q gives no figure because Q at code 0 falls to 2.04. The core block bench there gives (schematic) Rx at 0.38 and gm at 1.87 of the law (`signoff sim signoff/hakea_band.toml ccccta_block --corner ff_hot --at upper=0 --at top=0`). Both rows stand in signoff/pending.
