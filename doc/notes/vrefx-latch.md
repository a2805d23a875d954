# vrefx latched high at power-up

## Failure

The `powerup` bench at tt, 1 kHz (imaster 35 nA), with the Z2+ output of the second core set 3% strong (zgain = 1.03) ended with vrefx at 0.965 V and c1 at 0.63 to 0.66 V, 402 mV and 300 to 338 mV away from where they belong, at Q of 1.33 and of 1 (schematic, `signoff sim signoff/hakea_band.toml powerup --corner tt --at upper=0,1 --at q=2,3 --at zgain=0.97,1.03`, first revision of the bias bank). With zgain = 0.97 every case settled within 0.2 mV.

## Cause

At power-up c1 starts near 0 V, so M4 of the second core sees nearly all of vrefx as V_SG and X2 draws a large current from vrefx. Z2+ returns that current to vrefx, and with a gain above 1 the excess is pushed into vrefx. The buffer could sink only its fixed 0.4 imaster, so vrefx rose, M4 opened further, and the loop ran away. With a gain below 1 the excess pulls vrefx down, the buffer sources it, and M4 closes again, so that side is self-limiting.

## Fix

The output stage of the vrefx buffer sinks 1.2 imaster (three times as wide on both devices). In standalone ngspice runs of that powerup deck on the schematic (not kept), a sink of 0.8 imaster survived zgain = 1.05 and failed at 1.08, and 1.2 imaster survived 1.08. After the change, in the sign-off run of .ci/run on the schematic, all eight power-up cases (both ranges, Q of 1.33 and 1, zgain 0.97 and 1.03) end within 0.16 mV of their operating point at tt. The rows powerup_c1 and powerup_vrefx keep the case.

One of the eight cases (200 Hz, Q = 1, zgain = 1.03) first stopped with "timestep too small" at 0.81 ms. The same deck run standalone with a smaller maximum step runs through and settles, so the bench now steps at f0/500.
