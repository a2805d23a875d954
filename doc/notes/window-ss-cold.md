# Loop window closed at ss_cold

## Failure

The `vds_margin` bench at ss_cold (1.08 V, 0 C), top of the upper range, with the thd input applied, gives a worst V_DS margin of -102 mV over the devices of the two cores (schematic, `signoff sim signoff/hakea_band.toml vds_margin --corner ss_cold`, and the same -102 mV in the sign-off run of .ci/run). The devices below their saturation voltage are the cascodes of the M2 loop sink (3 to 5 mV of V_DS against about 0.1 V), the cascode of M3 (52 to 77 mV), the loop-bias source PX1 and M4.

## Cause

vref comes to 0.498 V there (`biasbank_range` at ss_cold, schematic). The gate of M2 sits one PMOS V_SG (about 0.33 V) below Y, near 0.17 V, and the stacked-diode cascode that sinks I_x from it needs about 0.2 V. At the other end the replica diode on M1 and the cascode of M3 add one NMOS V_GS with body effect above g1, which leaves too little for PX1 and for the cascode itself at 1.08 V.

## Status

Open. The function still passes at ss_cold (dev_db 2.66 dB in the upper range against 3 dB, in the sign-off run of .ci/run), but with little margin. Candidates are a wider M2 (lower V_SG), a simple NMOS sink at g2 where its V_DS stays near that of its diode, and a vref that sits higher in the window at ss.
