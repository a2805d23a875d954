# hakea-band

hakea-band is a current-mode band-pass channel for the acoustic wake-up path of a hearing wearable. It is a universal biquad of two CCCCTAs (a translinear CCCII with a multi-tanh doublet OTA in each) and two grounded 20 pF cap_cmim capacitors, on IHP SG13G2 sg13_lv devices in weak inversion. It runs from one supply of 1.08 to 1.32 V at 0 to 70 C and draws about a microamp. Its pole frequency follows a master bias current, a pin selects a range of 200 Hz to 1 kHz or 1 to 5 kHz, and a two-bit code sets Q to 4, 2, 1.33 or 1 without moving f0.

Every block exists at transistor level, the core (ccccta) is drawn, and every channel bench simulates its extraction. A Python model follows the non-ideal transfer function with parameters from block simulations, the control logic hakea_ctrl sets the range and Q, and doc/datasheet.md is the channel's datasheet.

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
| iin | input | signal current, rated peak 0.2 I_B; held near vref by the follower. The follower starts only if the source pulls iin up from 0 V at power-up, as the benches' 1 GOhm returned at 0.53 V does. A source returned at ground leaves the start to junction leakage, and one that draws DC out of iin at power-up can hold iin near 0 V with the channel off. |
| ibp | output | band-pass current (OTA1 O+) |
| ilp | output | low-pass current (OTA2 O+) |
| imaster | input | master bias current from vdd, 35 to 175 nA |
| upper | input | 1 selects 1 to 5 kHz (I_B = imaster/4), 0 selects 200 Hz to 1 kHz (I_B = imaster/20) |
| q1, q0 | input | Q code 0 to 3 gives Q of 4, 2, 1.33 and 1 |

The bench sets imaster from the law, with n_typ taken from the `n_typ` bench (benches/n_typ.inc) and U_T at the corner's temperature, so a ratio of 1 in f0_law means f0 sits on the law.

## Results

The figures below are from the extracted cores (capacitance only), with the follower and the bias bank from the schematic, unless the row says otherwise. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C) and ff_hot (ff, 1.32 V, 70 C). The four settings are both ends of both ranges (200 Hz, 1 kHz, 1 kHz, 5 kHz by the law). Rows marked A come from `signoff sim signoff/hakea_band.toml BENCH` at the row's corners and settings on the circuit of this revision, on commit 40a7eb8 (vds_margin on commit 2f048f7, which has the same circuit). Rows marked CI come from the sign-off run of .ci/run on commit 8911f06, which has the same circuit and benches. That run also gave every row marked A the same figure. Rows marked F, M and L come from `signoff sim` of the benches function, model, and ctrl with flow at the row's corners and settings, on commit eac7332 (function at ss_cold on commit 9455741, which differs only in the logic's settle counts).

| Row | Limit | Figure (extracted core) | Run | Status |
|---|---|---|---|---|
| f0_law | 0.75 to 1.25 | 0.94 to 0.99 (tt), 0.86 to 0.89 (ss_cold), 1.02 to 1.12 (ff_hot) | A | met |
| f0_vs_q | at most 5% | 0.53 to 4.16% | A | met |
| q_mismatch | 1.5 to 2.7, 50 samples a setting | 1.710 to 2.258 over 200 samples (tt) | A | met |
| supply | at most 2 uA | 1.36 uA (tt, 5 kHz, Q = 1) | A | met |
| thd | at most -40 dBc | -46.9 to -41.2 dBc at the channel's own f0 (tt) | A | met |
| dr | at least 40 dB | 44.1 and 44.6 dB (tt, upper range, estimate from .noise) | A | met |
| function_typical | at most 1.5 dB | 0.32 to 1.21 dB (tt, range and Q written to hakea_ctrl) | F | met |
| function_corners | at most 3 dB | 0.32 to 2.26 dB (tt 0.32 to 1.21, ss_cold 1.09 to 2.26, ff_hot 0.63 to 1.20) | F | met |
| stability | at least 45 deg | 49.5 to 57.0 deg, worst loop (the cores' M1 drain regulators) | A | met |
| model_f0 | within 10% | +0.99 to +3.15% (model against the extracted cores) | M | met |
| ctrl_bench, ctrl_reset | no failure, no unknown output | 0 and 0 (Icarus) | L | met |
| flow_setup, flow_hold | at least 0 ns | 77.821 ns and 0.175 ns (routed block, slow and fast corners, 5% derate) | L | met |
| flow_route | no violation | 0 | L | met |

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
| model_law | model f0 within 25% of the law | 0.864 to 1.158 (model) | M | met |
| model_q (stretch) | within 10% | -0.50 to +1.50%, model against the transistors | M | printed |
| model_noise (stretch) | within 3 dB | -1.19 to +0.02 dB, model against the dr bench's integral | M | printed |

With the bank's copies exact, f0 at tt sits 1 to 6% under the law, most at 5 kHz (run A, extracted), where it had been within 4% while the bank ran high (sign-off run of .ci/run on commit 4864fff, extracted). Where each miss comes from, and what was tried, is in doc/notes/ (vds-margin-ff-hot, gate-current, bank-copies-ss, regulator-extracted, thd-5khz). THD over mismatch is not a row of the sign-off. benches/thd_mismatch.toml runs it by hand with eight samples a setting: on the schematic of commit 9261d48, 6 of 8 samples at 200 Hz miss -40 dBc, on the second harmonic, from the DC current on c1 that OTA2 takes at a fifth of its range (doc/notes/thd-mismatch.md). A fix, tried on a branch with its core drawn (commit d4dc7c6, `signoff sim benches/thd_mismatch.toml thd` and `signoff sim signoff/hakea_band.toml powerup`), met every 200 Hz sample on the extracted cores but moved powerup_c1 to 10.94 mV at ff_hot, so it is not in this revision (signoff/pending, thd_lower_offset). signoff/pending lists every open row with its reason. The crossings of process, supply and temperature are run outside CI, on the schematic (doc/crossings.md, run on commit 190f0bf, every row met). doc/design_review.rst keeps the review tables.

## Model

model/hakea_band.py is the small-signal model of the channel. It follows the non-ideal port equations of the CCCCTA (V_X = beta V_Y + I_X R_X, I_Z = +-alpha I_X, I_O = +-gamma gm V_Z) through the channel's two node equations, with the input follower's copy and output admittance, the phase-lead resistor on C2, the vrefx buffer's output impedance in series with Rx2 (weighted by the share of the X2 current that Z2+ does not return), and the loading of each core on c1 and c2. It gives f0 (where the band-pass phase crosses zero), Q (from the -3 dB points), the gain at f0, the output noise spectrum and its integral.

Its parameters come from block benches in the same run, at the same corner and bias. model/characterise.py writes the decks: the bias bank loaded by both cores and the follower at their bias pins (the bias currents, vref, vrefx and the vrefx output impedance), each core on ideal sources at those currents with its terminals held at the channel's levels (Rx, alpha, beta, gm, gamma, the loading of c1 and c2, and the noise currents into c1, c2 and ibp), the follower with the channel's signal source (its copy, output admittance and noise), and the channel's own passives on c1 and c2, taken from spice/hakea_band.spice. Every parameter is a complex function of frequency over f0/8 to 8 f0, so the phase lags of the drawn core count in Q. Nothing is read from a committed table.

The command bench `model` (model/bench.py) runs the characterisation, the model, and the channel's f0, Q and noise on transistors in the same run, and prints f0_error_pct for the locked row model_f0. `make sweep` runs the model alone over the imaster span at every Q code and writes doc/model-sweep.md and the settle times of the control logic (rtl/hakea_ctrl_settle.svh), both generated.

## Control logic

hakea_ctrl (rtl/hakea_ctrl.sv) holds the range and the Q code of the channel, and flags when the filter has had time to settle after a change made once the channel runs. A write is a clock with wr high, and wdata is ignored while wr is low. settled falls on the write's rising edge and rises exactly the written range's count of clocks later. A write during a count restarts it, as does every clock with wr held high. The counts are the settle times of rtl/hakea_ctrl_settle.svh (5 tau at the range's lowest f0 and highest Q, the worst over the corners, from the model) in clocks of CLK_KHZ, rounded up. They cover the filter's linear settling only. settled covers writes made after the reset count has run out, and a write made before then, while the channel still starts up, can raise settled before ibp has settled (lower range, Q = 4).

| Port | Direction | Function |
|---|---|---|
| clk | input | clock of CLK_KHZ (parameter, default 1000 kHz) |
| rst_n | input | asynchronous reset, active low |
| wr | input | write strobe, sampled on the rising edge |
| wdata[2:0] | input | {upper, q[1:0]} to be written |
| upper | output | to the channel's pin upper |
| q[1:0] | output | to the channel's pins q1 and q0 |
| settled | output | high once the count of the last write or reset has run out |

| Register | Reset | Written from |
|---|---|---|
| upper | 1 (upper range) | wdata[2] |
| q | 1 (Q = 2) | wdata[1:0] |
| settle count | the upper range's count | the count of the range in wdata[2] |

`bash rtl/ctrl.sh` runs the self-checking testbench (rtl/tb_hakea_ctrl.sv, against a reference model of the register at 1000 and 32 kHz) and the reset test (rtl/tb_hakea_ctrl_reset.sv, every input unknown) in Icarus. `bash flow/run.sh` takes the logic through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) to a routed block, with the flow repairing the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, and then times the routed block one corner at a time with its OpenRCX parasitics, a 5% derate and a 100 ns clock. In the function bench the logic runs in Icarus through ngspice's d_cosim, and writes the range and Q after the supply ramp. Its outputs drive the channel's pins through the kit's sg13g2_buf_1 cells. Every other channel bench sets the pins from its parameters (benches/controls.inc).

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
| `make typical` | the main job: the channel simulated at typical, both ranges (f0, function, THD, supply, DR), and the model against it |
| `make test` | the tests of the project's own measurement code |
| `make layout` | the core's GDS (build/gds/ccccta.gds) and its extraction (build/pex/ccccta.spice) |
| `make picture` | doc/ccccta.png from the core's GDS |
| `make signoff` | the whole sign-off run |
| `make sweep` | the model over the imaster span at every Q code (tt) and at the bottom of each range at every corner; writes doc/model-sweep.md and rtl/hakea_ctrl_settle.svh |
| `make plots` | the datasheet's plots (doc/*.png but the core's) from runs at tt and the last sweep |
| `make ctrl` | the control logic's testbench and reset test in Icarus |
| `make flow` | the control logic through the OpenROAD flow, timed at the slow and fast corners |
| `make crossings` | the block benches once at the crossings of process, supply, temperature and passives (benches/crossings.toml), outside CI; writes doc/crossings.md |
| `bash .ci/run` | what CI runs: install, build, tests, sign-off, and the pending list |

`make n_typ` measures n_typ again and rewrites benches/n_typ.inc, which the sign-off compares with a fresh build.

## Repository

| Folder | Contents |
|---|---|
| spice/ | ccccta, infol, biasbank (the leaf cells) and hakea_band (the channel) |
| model/ | the model, the characterisation of the blocks, the model bench and the sweep |
| rtl/ | hakea_ctrl, its settle times (generated), its testbench and reset test |
| flow/ | the ORFS configuration, constraints and timing script of hakea_ctrl |
| benches/ | one deck a row, block benches, the channel bench include, the n_typ include and the post-processing of the decks |
| layout/ | the core's layout script, its extraction, the own LVS match, the LU.b and wide-metal spacing measurement, and the picture's script |
| signoff/ | hakea_band.toml and ccccta.toml, the locked limits copies and pending |
| tests/ | tests of the measurement code, cases/ (inputs written here) and faults/ (planted bugs) |
| doc/ | the datasheet, design_review.rst, the design notes, the model sweep and the plots with their script |

The tests and the model need Python 3 with NumPy, SciPy, pytest and the klayout module, and the plots need Matplotlib. ngspice 45, Magic, netgen, Icarus Verilog, OpenROAD with its flow scripts ($FLOW_HOME) and the IHP SG13G2 kit under $PDK_ROOT are taken from the machine.
