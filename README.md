# hakea-band

hakea-band is a current-mode band-pass channel for the acoustic wake-up path of a hearing wearable. It is a universal biquad of two CCCCTAs (a translinear CCCII with a multi-tanh doublet OTA in each) and two grounded 20 pF cap_cmim capacitors, on IHP SG13G2 sg13_lv devices in weak inversion. It runs from one supply of 1.08 to 1.32 V at 0 to 70 C and draws about a microamp. Its pole frequency follows a master bias current, a pin selects a range of 200 Hz to 1 kHz or 1 to 5 kHz, and a two-bit code sets Q to 4, 2, 1.33 or 1 without moving f0.

This release is the first cut on transistors. Every block exists at transistor level and the channel filters at the typical corner. The core (ccccta) is drawn, and every channel bench simulates its extraction. The model, the control logic and the datasheet follow.

## Block diagram

```
              imaster   upper   q1 q0
                 |        |       |
          +------v--------v-------v------+
          |           biasbank           |---- vref (gates only)
          |                              |---- vrefx (buffered)
          +--+--------+---------+--------+
        ifb  |  ix1,it1|         | ix2,it2
             v         v         v
 iin --> [ infol ] --> X1  core 1        Y2  core 2
                       Y1 = vrefx        X2 = vrefx
                       Z1+ --> c1 <----- O2- (feedback)
                       O1- --> c1 (damping)
                       Z1- --> vss       Z2+ --> vrefx
                       O1+ --> ibp       Z2- --> c2, read by OTA2
                       OTA1 reads c1     O2+ --> ilp
```

The input follower copies iin into X1, and Z1+ puts the copy on c1. The second CCCII integrates (v1 - vrefx)/Rx2 on c2 and OTA2 feeds c2 back onto c1, while OTA1 damps c1 and gives the band-pass output. With gm = I_tail/(2 k n U_T) (k = 1.5) and Rx = n U_T/(2 I_x), the bias ratios of the bank give f0 = I_B/(4 pi n U_T C), where I_B is the tail of OTA2, and Q = 4/N for N = q + 1.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iin | input | signal current, rated peak 0.2 I_B; held near vref by the follower |
| ibp | output | band-pass current (OTA1 O+) |
| ilp | output | low-pass current (OTA2 O+) |
| imaster | input | master bias current from vdd, 35 to 175 nA |
| upper | input | 1 selects 1 to 5 kHz (I_B = imaster/4), 0 selects 200 Hz to 1 kHz (I_B = imaster/20) |
| q1, q0 | input | Q code 0 to 3 gives Q of 4, 2, 1.33 and 1 |

The bench sets imaster from the law, with n_typ taken from the `n_typ` bench (benches/n_typ.inc) and U_T at the corner's temperature, so a ratio of 1 in f0_law means f0 sits on the law.

## Results

All figures below come from the schematic with estimated wire loads, made before the core was drawn, in the run `signoff run signoff/hakea_band.toml` that .ci/run made on a clean clone on 24 December 2026 (verdict SIGNOFF OPEN). Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C) and ff_hot (ff, 1.32 V, 70 C). The four settings are both ends of both ranges (200 Hz, 1 kHz, 1 kHz, 5 kHz by the law).

| Row | Limit | Figure (schematic) | Status |
|---|---|---|---|
| f0_law | 0.75 to 1.25 | 0.94 to 0.99 (tt), 0.80 to 0.88 (ss_cold), 1.05 to 1.22 (ff_hot) but 1.97 at ff_hot, 200 Hz | missed at ff_hot, 200 Hz |
| f0_vs_q | at most 5% | 0.99 to 1.82%; no figure at ff_hot, 200 Hz (Q at code 0 is 2.04) | missed at ff_hot, 200 Hz |
| q_mismatch | 1.5 to 2.7, 50 samples a setting | 1.497 to 2.376 over 200 samples (tt) | missed by one sample |
| supply | at most 2 uA | 1.12 uA (tt, 5 kHz, Q = 1) | met |
| thd | at most -40 dBc | -47.7 to -44.0 dBc (tt), second harmonic -56.1 to -44.8 dBc | met |
| dr | at least 40 dB | 43.5 dB (tt, upper range, estimate from .noise) | met |
| function_typical | at most 1.5 dB | 0.32 and 0.72 dB (tt, lower and upper range) | met |
| function_corners | at most 3 dB | 0.32 to 2.66 dB | met |
| stability | at least 45 deg | 75.8 to 82.1 deg, worst loop | met |
| model_f0, ctrl_*, flow_* | | not built yet | pending |

Rows of the project's own configuration:

| Row | Limit | Figure (schematic) | Status |
|---|---|---|---|
| q_code0 to q_code3 | within 25% of 4/N | 3.33 to 4.32, 1.84 to 2.05, 1.21 to 1.38, 0.90 to 1.05 | no figure at ff_hot, 200 Hz |
| ib_range | I_B within 2% at ff_hot | -1.09 to +0.43% | met |
| vds_margin | at least 0 mV at ss_cold | -102 mV | missed |
| powerup_c1, powerup_vrefx | at most 10 mV | 0.15 mV and 0.007 mV at most (tt) | met |
| core_rx, core_gm (stretch) | 0.9 to 1.1 | Rx 0.83 to 1.07, gm 1.00 to 1.08 of the law (tt) | printed |
| mode_change (stretch) | none | 3.4 mV of c1 shift, 1 ms to resettle (tt) | printed |

At tt with Q set to 2 (code 1) and no mismatch, Q comes to 2.00 to 2.03 at the four settings, and the vref ripple in the thd bench stays at 0.45% of the c1 swing or less.

What is not met or not built is listed in signoff/pending with its reason, and CI prints that list. The design notes in doc/notes/ give the cause and the status of each miss, and doc/design_review.rst keeps the review table.

## Core layout

![ccccta](doc/ccccta.png)

The core is drawn by layout/ccccta.py with the kit's PCells (160.4 x 258.9 um) and extracted with capacitance only. The picture is written from the GDS by layout/render.py (`make picture`). The core's configuration, signoff/ccccta.toml, holds the core alone. The figures below come from `signoff run signoff/ccccta.toml` and from single benches of the channel at tt (extracted core, the other blocks from the schematic), each next to the same run on the schematic.

| Row or bench | Limit | Extracted | Schematic |
|---|---|---|---|
| DRC (the kit's KLayout deck) | no error | none | |
| lvs_isolbox (own match, netgen) | match | match | |
| lub_distance (LU.b) | at most 20 um | 9.05 um | |
| wide_spacing (M1.e to TM2.bR) | no pair | none | |
| core_law, tt | 0.75 to 1.25 | 0.976 to 1.011 | 0.976 to 1.011 |
| core_law, ss_cold | 0.75 to 1.25 | 0.975 to 1.005 | 0.975 to 1.005 |
| core_law, ff_hot | 0.75 to 1.25 | 0.962 to 1.037 | 0.962 to 1.036 |
| ccccta_block rx_ratio, tt | 0.9 to 1.1 | 0.981 to 1.033 | 0.981 to 1.033 |
| ccccta_block gm_ratio, tt | 0.9 to 1.1 | 0.984 to 1.002 | 0.984 to 1.002 |
| f0_law, tt | 0.75 to 1.25 | 0.939 to 1.008 | 0.968 to 1.022 |
| powerup_c1, tt, 1 kHz (upper range), Q = 2, Z2+ gain 0.97 | at most 10 mV | 0.71 mV | |

The other rows of the channel have not been run on the extracted core yet, so the Results above still come from the schematic. signoff's own LVS refuses the schematic's isolbox instances, so the row lvs_isolbox stands in for it (signoff/pending). The design note Core layout describes the floorplan, the wells and the extraction.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, which runs the benches at every corner and holds each figure to the specification's limits (signoff/hakea_band.limits.toml, a copy of the locked file). Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make typical` | the main job: the channel simulated at typical, both ranges (f0, function, THD, supply, DR) |
| `make test` | the tests of the project's own measurement code |
| `make layout` | the core's GDS (build/gds/ccccta.gds) and its extraction (build/pex/ccccta.spice) |
| `make picture` | doc/ccccta.png from the core's GDS |
| `make signoff` | the whole sign-off run |
| `make crossings` | the block benches once at the crossings of process, supply, temperature and passives (benches/crossings.toml), outside CI; writes doc/crossings.md |
| `bash .ci/run` | what CI runs: install, build, tests, sign-off, and the pending list |

`make n_typ` measures n_typ again and rewrites benches/n_typ.inc, which the sign-off compares with a fresh build.

## Repository

| Folder | Contents |
|---|---|
| spice/ | ccccta, infol, biasbank (the leaf cells) and hakea_band (the channel) |
| benches/ | one deck a row, block benches, the channel bench include, the n_typ include and the post-processing of the decks |
| layout/ | the core's layout script, its extraction, the own LVS match, the LU.b and wide-metal spacing measurement, and the picture's script |
| signoff/ | hakea_band.toml and ccccta.toml, the locked limits copies and pending |
| tests/ | tests of the measurement code, cases/ (inputs written here) and faults/ (planted bugs) |
| doc/ | design_review.rst and the design notes |

The tests need Python 3 with NumPy, pytest and the klayout module. ngspice 45, Magic, netgen and the IHP SG13G2 kit under $PDK_ROOT are taken from the machine.
