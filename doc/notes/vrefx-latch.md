# vrefx latched high at power-up

## Failure

The `powerup` bench at tt, 1 kHz (imaster 35 nA), with the Z2+ output of the second core set 3% strong (zgain = 1.03) ended with vrefx at 0.965 V and c1 at 0.63 to 0.66 V, 402 mV and 300 to 338 mV away from where they belong, at Q of 1.33 and of 1 (schematic, `signoff sim signoff/hakea_band.toml powerup --corner tt --at upper=0,1 --at q=2,3 --at zgain=0.97,1.03`, first revision of the bias bank). With zgain = 0.97 every case settled within 0.2 mV.

## Cause

At power-up c1 starts near 0 V, so M4 of the second core sees nearly all of vrefx as V_SG and X2 draws a large current from vrefx. Z2+ returns that current to vrefx, and with a gain above 1 the excess is pushed into vrefx. The buffer could sink only its fixed 0.4 imaster, so vrefx rose, M4 opened further, and the loop ran away. With a gain below 1 the excess pulls vrefx down, the buffer sources it, and M4 closes again, so that side is self-limiting.

## Fix

The output stage of the vrefx buffer sinks 1.2 imaster (three times as wide on both devices). In standalone ngspice runs of that powerup deck on the schematic (not kept), a sink of 0.8 imaster survived zgain = 1.05 and failed at 1.08, and 1.2 imaster survived 1.08. After the change, in the sign-off run of .ci/run on the schematic, all eight power-up cases (both ranges, Q of 1.33 and 1, zgain 0.97 and 1.03) end within 0.16 mV of their operating point at tt. The rows powerup_c1 and powerup_vrefx keep the case.

One of the eight cases (200 Hz, Q = 1, zgain = 1.03) first stopped with "timestep too small" at 0.81 ms. The same deck run standalone with a smaller maximum step runs through and settles, so the bench now steps at f0/500.

## Power-up at every corner

The rows powerup_c1 and powerup_vrefx hold c1 against vrefx and vrefx against vref at the end of power-up, with no input, at the bottom of both ranges, at Q of 1.33 and 1, and with the Z2+ gain of the second core at 0.97 and 1.03. The figures below come from the schematic with estimated wire loads, in `signoff sim signoff/hakea_band.toml powerup --corner CORNER --at upper=0,1 --at top=0 --at q=2,3 --at zgain=0.97,1.03`, with the sink at 1.2 imaster. Each cell gives the range of the four cases (two Q codes, two gains), which differ by less than 0.01 mV in c1.

| Corner | Range | c1 offset (mV) | vrefx offset (mV) |
|---|---|---|---|
| tt | 200 Hz | 1.319 to 1.319 | 0.0064 to 0.0072 |
| tt | 1 kHz | 0.706 to 0.706 | 0.0061 to 0.0071 |
| ff_hot | 200 Hz | 4.876 to 4.881 | 0.1188 to 0.1216 |
| ff_hot | 1 kHz | 2.958 to 2.961 | 0.1185 to 0.1222 |
| ss_cold | 200 Hz | 0.738 to 0.739 | 0.0135 to 0.0147 |
| ss_cold | 1 kHz | 0.384 to 0.384 | 0.0138 to 0.0145 |

The limit of both rows is 10 mV. No case latched. The c1 offset does not depend on the Z2+ gain and is the static offset of the loop at that corner.

At ss_cold the two ranges ran as two commands (`--at upper=0` and `--at upper=1`). The four 200 Hz decks were written by signoff sim and finished outside it, because the 30-minute limit of a run stopped the first attempt on a shared CPU. Each needed about 16 to 20 minutes of one core, so the bench now allows 60 minutes. The first runs at ss, 0 C also failed in the operating point at vdd = 0, which the bench sources now avoid (see the simulation notes, on the all-off operating point).

## Sink against the X2 overload

The latch starts from the overload current of X2, which flows through M4 of the second core while c1 lags vrefx. M4 then has a V_SG larger than that of M2 by vrefx - c1. During the supply ramp vrefx follows vref at the slew of the buffer, while c1 is slewed by OTA output currents of the order of I_B into 20 pF (I_B is 1.5 nA at 200 Hz, tt). Nothing in the bias bank sets that current or the lag, so the overload can be limited only in the core (in the path of M4 or of its Z2+ copy) or by bringing c1 up together with vrefx in the channel. The sink therefore stays at 1.2 imaster, which is 185 nA of the supply current at the top of the upper range (imaster of 154 nA by the law at tt).

With today's core the margin is larger than in the first revision. A scratch copy of the project with the output stage cut back to 0.4 imaster (sink fingers w=4u ng=8, source w=8u ng=8), run with the same command at Q = 1 and zgain = 1.03, gave the figures below (schematic, not committed). The peak overload is I(M4) - I(M3) of the second core during the run.

| Corner | Range | c1 offset (mV) | vrefx offset (mV) | Peak X2 overload (nA) | Time of peak (ms) |
|---|---|---|---|---|---|
| tt | 200 Hz | 1.319 | 0.002 | 310 | 1.16 |
| tt | 1 kHz | 0.705 | 0.002 | 310 | 1.03 |
| ff_hot | 200 Hz | 4.867 | 0.049 | 590 | 1.00 |
| ss_cold | 200 Hz | 0.738 | 0.007 | 139 | 1.51 |

None of these cases latched. The 1 kHz cases at ss_cold and ff_hot and the Q = 1.33 cases were not run with this sink, and the gain at which the 0.4 imaster sink latches with today's core was not searched.
