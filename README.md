# hakea-band

hakea-band is a current-mode band-pass channel for the acoustic wake-up path of a hearing wearable. It is a universal biquad of two CCCCTAs (a translinear CCCII with a multi-tanh doublet OTA in each) and two grounded 20 pF cap_cmim capacitors, on IHP SG13G2 sg13_lv devices in weak inversion. It runs from one supply of 1.08 to 1.32 V at 0 to 70 C and draws about a microamp. Its pole frequency follows a master bias current, a pin selects a range of 200 Hz to 1 kHz or 1 to 5 kHz, and a two-bit code sets Q to 4, 2, 1.33 or 1 without moving f0.

Every block exists at transistor level, the core (ccccta) is drawn, and every channel bench simulates its extraction. The model, the control logic and the datasheet follow.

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

The figures below are from the extracted cores (capacitance only), with the follower and the bias bank from the schematic. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C) and ff_hot (ff, 1.32 V, 70 C). The four settings are both ends of both ranges (200 Hz, 1 kHz, 1 kHz, 5 kHz by the law). Rows marked A come from `signoff sim signoff/hakea_band.toml BENCH` at the row's corners and settings on the circuit of this revision, on commit 40a7eb8 (vds_margin on commit 2f048f7, which has the same circuit). Rows marked CI come from the sign-off run of .ci/run on commit 8911f06, which has the same circuit and benches. That run also gave every row marked A the same figure.

| Row | Limit | Figure (extracted core) | Run | Status |
|---|---|---|---|---|
| f0_law | 0.75 to 1.25 | 0.94 to 0.99 (tt), 0.86 to 0.89 (ss_cold), 1.02 to 1.12 (ff_hot) | A | met |
| f0_vs_q | at most 5% | 0.53 to 4.16% | A | met |
| q_mismatch | 1.5 to 2.7, 50 samples a setting | 1.710 to 2.258 over 200 samples (tt) | A | met |
| supply | at most 2 uA | 1.36 uA (tt, 5 kHz, Q = 1) | A | met |
| thd | at most -40 dBc | -46.9 to -41.2 dBc at the channel's own f0 (tt) | A | met |
| dr | at least 40 dB | 44.1 and 44.6 dB (tt, upper range, estimate from .noise) | A | met |
| function_typical | at most 1.5 dB | 0.32 to 1.21 dB (tt) | CI | met |
| function_corners | at most 3 dB | 0.32 to 2.26 dB | CI | met |
| stability | at least 45 deg | 49.5 to 57.0 deg, worst loop (the cores' M1 drain regulators) | A | met |
| model_f0, ctrl_*, flow_* | | not built yet | | pending |

Rows of the project's own configuration:

| Row | Limit | Figure (extracted core) | Run | Status |
|---|---|---|---|---|
| q_code0 to q_code3 | within 25% of 4/N | 3.58 to 4.59, 1.82 to 2.16, 1.21 to 1.40, 0.90 to 1.03 | A | met |
| ib_range | I_B within 2% at ff_hot | -1.03 to +0.93% | A | met |
| ib_range_ss_hv | I_B within 2% at ss, 1.32 V, 0 C | -0.02 to +0.41% | A | met |
| vref_ripple | at most 1% of the c1 swing | 0.08 to 0.57% (tt) | A | met |
| vds_margin | at least 0 mV, upper range | +29.7 mV (tt), -15.7 mV (ss_cold), -65.5 mV (ff_hot) | A | missed at ss_cold and ff_hot |
| powerup_c1, powerup_vrefx | at most 10 mV | 5.07 mV and 0.12 mV at most | CI | met |
| gate_leak | at most 1% | 0.81% (ss_cold), 1.94% (tt), 6.50% (ff_hot) on the OTA tail node | A | missed at tt and ff_hot |
| core_rx, core_gm (stretch) | 0.9 to 1.1 | Rx 0.98 to 1.03, gm 0.99 to 1.00 of the law (tt) | CI | printed |
| q_spread (stretch) | none | sigma/mean of Q 3.7 to 5.6% | A | printed |
| mode_change (stretch) | none | 3.4 mV of c1 shift (tt) | CI | printed |

With the bank's copies exact, f0 at tt sits 1 to 6% under the law, most at 5 kHz (run A, extracted), where it had been within 4% while the bank ran high (sign-off run of .ci/run on commit 4864fff, extracted). Where each miss comes from, and what was tried, is in doc/notes/ (vds-margin-ff-hot, gate-current, bank-copies-ss, regulator-extracted, thd-5khz). THD over mismatch is not a row of the sign-off. benches/thd_mismatch.toml runs it by hand with eight samples a setting: on the schematic of commit 9261d48, 6 of 8 samples at 200 Hz miss -40 dBc, on the second harmonic, from the DC current on c1 that OTA2 takes at a fifth of its range (doc/notes/thd-mismatch.md). A fix, tried on a branch with its core drawn (commit d4dc7c6, `signoff sim benches/thd_mismatch.toml thd` and `signoff sim signoff/hakea_band.toml powerup`), met every 200 Hz sample on the extracted cores but moved powerup_c1 to 10.94 mV at ff_hot, so it is not in this revision (signoff/pending, thd_lower_offset). signoff/pending lists every open row with its reason. The crossings of process, supply and temperature are run outside CI, on the schematic (doc/crossings.md, run on commit 190f0bf, every row met). doc/design_review.rst keeps the review tables.

## Core layout

![ccccta](doc/ccccta.png)

The core is drawn by layout/ccccta.py with the kit's PCells (160.4 x 271.9 um, 43,624 um2) and extracted with capacitance only. The picture is written from the GDS by layout/render.py (`make picture`). The core's configuration, signoff/ccccta.toml, holds the core alone. Figures from `signoff run signoff/ccccta.toml` on commit 774e6dd (extracted):

| Row | Limit | Figure |
|---|---|---|
| DRC (the kit's KLayout deck) | no error | none |
| lvs_isolbox (own match, netgen) | match | match |
| lub_distance (LU.b) | at most 20 um | 9.05 um |
| wide_spacing (M1.e to TM2.bR) | no pair | none |
| core_law | 0.75 to 1.25 | 0.962 to 1.036 over the three corners and four settings |

signoff's own LVS refuses the schematic's isolbox instances, so the row lvs_isolbox stands in for it (signoff/pending). The design note Core layout describes the floorplan, the wells and the extraction. The drawn routing puts 130 to 260 fF on the core's inner nodes, which the schematic's estimated wire loads did not foresee, and which set the regulator's compensation and the phase-lead resistor on C2 (doc/notes/regulator-extracted.md).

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
