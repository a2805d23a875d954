# Q spread over mismatch

## Failure

With Q set to 2, the 200 mismatch samples of `q_mismatch` at tt (50 at each end of each range) span 1.497 to 2.376, with a sigma near 0.2, and one sample at 200 Hz falls below 1.5; the sign-off run of .ci/run gives the same 1.497 to 2.376 (`signoff sim signoff/hakea_band.toml q_mismatch --corner tt --at upper=0,1 --at top=0,1`, schematic). The plan budgets a sigma of about 5%.

## Cause

Not isolated yet. The copies that set Q (the OTA tails, the output mirrors of OTA1 and the loop-bias copies of the second core) run in weak inversion, where each mV of threshold mismatch moves a current by about 3%, and several of them have only 5 to 10 um2 of gate.

## Attempts

1. The NMOS mirror bottoms of the core were made four times wider (20 to 40 um2) and the OTA loads 32 um2. In the same q_mismatch run on that schematic, in 19 of the 200 samples the operating point then failed or landed on a state with c1 at -0.92 V, where no band-pass is found. The change was taken back. That state is not clamped in the schematic because the PMOS loop devices with bulk on source have no n-well diode to the substrate.
2. Only the OTA side was enlarged: the tail copies and the output mirrors of OTA1 to 20 to 40 um2 and the PMOS loads to 32 um2, with the CCCII mirrors as they were. One of 50 samples at 200 Hz found no operating point (schematic, `signoff sim signoff/hakea_band.toml q_mismatch --corner tt --at upper=0 --at top=0`), so the spread could not be judged, and the change was taken back.
