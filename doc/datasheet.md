# hakea-band datasheet

hakea-band is a current-mode band-pass channel for the acoustic wake-up path of a hearing wearable. It is a universal biquad of two CCCCTAs and two grounded 20 pF capacitors on IHP SG13G2 sg13_lv devices in weak inversion, run from one supply of 1.08 to 1.32 V at 0 to 70 C. It draws 1.36 uA at tt, top of the upper range (extracted, run A1 below). A master bias current sets f0, a range pin selects 200 Hz to 1 kHz or 1 to 5 kHz, and a two-bit code sets Q to 4, 2, 1.33 or 1 without moving f0. A small register, hakea_ctrl, holds the range and Q and flags when the filter has settled after a write made once the channel runs.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted core. "Extracted" means that both CCCCTA cores are the capacitance-only extraction of the drawn core, with the follower, the bias bank and the channel's top level from the schematic with estimated wire loads. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V, 70 C, passives bcs). The four settings are both ends of both ranges, at 200 Hz, 1 kHz, 1 kHz and 5 kHz by the law.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iin | input | signal current, rated peak 0.2 I_B at Q = 2; the pin rests near vref (about 0.65 V at tt), held by the input follower once it has started (Signal source, under Operating conditions) |
| ibp | output | band-pass current (OTA1 O+), into a load near vdd/2 |
| ilp | output | low-pass current (OTA2 O+), for test |
| imaster | input | master bias current from vdd, 35 to 175 nA |
| upper | input | 1 selects 1 to 5 kHz (I_B = imaster/4), 0 selects 200 Hz to 1 kHz (I_B = imaster/20), CMOS levels |
| q1, q0 | input | Q code 0 to 3 gives Q of 4, 2, 1.33 and 1, CMOS levels |

The pins upper, q1 and q0 are meant to be driven by hakea_ctrl through buffers on the channel's supply (the benches use the kit's sg13g2_buf_1).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| imaster | 35 to 175 nA, from a source of 10 GOhm or more |
| Signal source | 1 GOhm and 1 pF in the benches, returned at 0.53 V, which follows the supply as it ramps. The follower starts only if the source pulls iin up from 0 V at power-up, as the benches' source does. A source returned at ground leaves the start to junction leakage, and one that draws DC out of iin at power-up can hold iin near 0 V with the channel off. |
| Output load | 100 kOhm and 1 pF to vdd/2 in the benches |

## Transfer function

The input follower copies iin into X1, and Z1+ puts the copy on c1. CCCII2 integrates (v1 - vrefx)/Rx2 onto c2, OTA2 feeds c2 back onto c1, and OTA1 damps c1 and gives the band-pass output. With gm = I_tail/(2 k n U_T) (k = 1.5 from the doublet's geometry) and Rx = n U_T/(2 I_x),

- i_bp/i_in = s gm1 Rx2 C / (s^2 C^2 Rx2 + s gm1 Rx2 C + gm2),
- f0 = I_B/(4 pi n U_T C), the law, where I_B is OTA2's tail,
- Q = 4/N with N = q + 1, because OTA1's tail is N units of k I_B/4 while gm2 and Rx2 do not depend on q,
- the band-pass gain at f0 is 1.

The law's n is n_typ = 1.1881, measured at tt by the n_typ bench on the schematic device (benches/n_typ.inc, which every sign-off run builds again and compares), and U_T is taken at temperature. f0 moves with the corner through n, the capacitor (cap_cmim is 0.9 of nominal at bcs) and the bias bank. No figure is trimmed.

## Results

Rows of the specification, with their limits as the specification sets them:

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| f0_law | 0.75 to 1.25 | 0.94 to 0.99 (tt), 0.86 to 0.89 (ss_cold), 1.02 to 1.12 (ff_hot) | extracted | A1 |
| f0_vs_q | at most 5% | 0.53 to 4.16% | extracted | A1 |
| q_mismatch | 1.5 to 2.7, every one of 50 samples a setting | 1.710 to 2.258 over 200 samples (tt) | extracted | P |
| supply | at most 2 uA | 1.36 uA (tt, 5 kHz, Q = 1) | extracted | A1 |
| thd | at most -40 dBc | -46.9 to -41.2 dBc (tt) | extracted | A1 |
| dr | at least 40 dB | 44.1 and 44.6 dB (tt, upper range, an estimate from .noise) | extracted | A1 |
| function_typical | at most 1.5 dB | 0.32 to 1.21 dB (tt) | extracted | F |
| function_corners | at most 3 dB | 0.32 to 2.26 dB (tt 0.32 to 1.21, ss_cold 1.09 to 2.26, ff_hot 0.63 to 1.20) | extracted | F |
| stability | at least 45 deg | 49.5 to 57.0 deg, worst loop | extracted | A1 |
| model_f0 | within 10% | +0.99 to +3.15% | model against extracted | M |
| ctrl_bench | no failure | 0 failures | RTL | L |
| ctrl_reset | no unknown output | 0 | RTL | L |
| flow_setup | at least 0 ns | 77.821 ns (slow and fast corners, 5% derate) | routed block | L |
| flow_hold | at least 0 ns | 0.175 ns | routed block | L |
| flow_route | no violation | 0 | routed block | L |

Rows of the project's own:

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| q_code0 to q_code3 | within 25% of 4/N | 3.58 to 4.59, 1.82 to 2.16, 1.21 to 1.40, 0.90 to 1.03 | extracted | A1 |
| ib_range | I_B within 2% in both range states at ff_hot | -1.03 to +0.93% | schematic bank | A1 |
| ib_range_ss_hv | I_B within 2% at ss, 1.32 V, 0 C | -0.02 to +0.41% | schematic bank | A1 |
| vref_ripple | at most 1% of the c1 swing | 0.08 to 0.57% (tt) | extracted | A1 |
| powerup_c1, powerup_vrefx | at most 10 mV | 5.07 mV and 0.12 mV at most | extracted | C1 |
| model_law | model f0 within 25% of the law | 0.864 to 1.158 (0.864 to 0.920 at ss_cold, 1.030 to 1.158 at ff_hot) | model | M |
| vds_margin | at least 0 mV, upper range | +29.7 mV (tt), -15.7 mV (ss_cold), -65.5 mV (ff_hot) | extracted | A2 |
| gate_leak | at most 1% | 0.81% (ss_cold), 1.94% (tt), 6.50% (ff_hot) | extracted | A1 |
| core_law (drawn core alone) | 0.75 to 1.25 | 0.962 to 1.036 | extracted | C2 |

vds_margin and gate_leak are missed and stay open (see Known limits).

The runs:

| Run | What was run |
|---|---|
| A1 | `signoff sim signoff/hakea_band.toml BENCH` at the row's corners and settings on commit 40a7eb8, whose circuit this revision keeps |
| A2 | the same on commit 2f048f7, same circuit |
| C1 | the sign-off run of .ci/run on commit 8911f06, same circuit |
| C2 | `signoff run signoff/ccccta.toml` on commit 774e6dd, the drawn core of this revision |
| F | `signoff sim signoff/hakea_band.toml function` at each corner with the range and Q written to hakea_ctrl, on commit 9455741 (ss_cold) and eac7332 (tt, ff_hot), which differ only in the settle counts, which this bench never reaches |
| M | `signoff sim signoff/hakea_band.toml model` on commit eac7332 at each corner |
| P | `make plots` on commit eac7332 (its log notes uncommitted changes, which were to README.md alone) |
| L | `signoff sim signoff/hakea_band.toml ctrl flow` on commit eac7332 |

## Corners and mismatch

f0 sits lowest at ss_cold (0.86 of the law at 5 kHz) and highest at ff_hot (up to 1.12 of the law), both extracted, run A1. The spread follows the capacitor corner, n against n_typ and the copies of the bias bank. The band-pass shape, measured as the worst gain error at f0/4, f0 and 4 f0 against the ideal Q = 2 response, stays within 0.32 to 2.26 dB (tt 0.32 to 1.21, ss_cold 1.09 to 2.26, ff_hot 0.63 to 1.20) at every corner (extracted, run F).

Q at code 1 lands between 1.710 and 2.258 over 50 mismatch samples at each of the four settings (extracted, run P), with a relative spread of 3.7 to 5.6%.

![Q over mismatch](q_spread.png)

THD is met at the nominal device only. Over mismatch, `signoff sim benches/thd_mismatch.toml thd --corner tt --samples 8 --at upper=0,1 --at top=0,1` on the extracted cores of commit 32fd52d gives 14 of 32 samples above -40 dBc, every miss on the second harmonic (design review of the drawn channel). The cause in the lower range is the DC current on c1 that OTA2 absorbs at a fifth of its range (Known limits).

## Power

The channel draws 1.36 uA at 1.2 V, tt, at the top of the upper range with Q = 1, including imaster (run A1, transient average). Every current of the channel is a copy of imaster except the vref stack's, so the supply current falls with imaster towards the bottom of each range. It was not measured there.

## Q codes

| Code | Q | Measured Q, every corner and setting |
|---|---|---|
| 0 | 4 | 3.58 to 4.59 |
| 1 | 2 | 1.82 to 2.16 |
| 2 | 1.33 | 1.21 to 1.40 |
| 3 | 1 | 0.90 to 1.03 |

f0 moves by at most 4.16% across the four codes (f0_vs_q, extracted, run A1). The Q figures of the table are the q_code rows, extracted, run A1. The rated input of 0.2 I_B holds THD at Q = 2. At code 0 the internal swings are twice as large, and the rated input then overdrives the channel (Known limits).

## Power-up and range change

c1 and c2 start at 0 V. The channel slews and rings into its operating point without latching. At the bottom of both ranges, Q of 1 and 1.33, with the Z2+ gain at its mismatch extremes, c1 ends within 5.07 mV of vrefx and vrefx within 0.12 mV of vref at every corner (powerup rows, extracted, run C1). A range change while a 1 kHz tone runs shifts the c1 level by 3.4 mV at tt (mode_change, extracted, run C1).

hakea_ctrl holds settled low after a reset and after every write, for 5 time constants (tau = 2Q/w0) at the lowest f0 and highest Q of the range written, the worst of the three corners as the model gives it (model, `make sweep` on commit 9455741, doc/model-sweep.md):

| Range | Settle time | Worst case in the model |
|---|---|---|
| upper | 7.7 ms | ss_cold, 1 kHz setting, code 0: f0 911.8 Hz, Q 4.39 |
| lower | 34.0 ms | ss_cold, 200 Hz setting, code 0: f0 184.3 Hz, Q 3.93 |

The counts cover the filter's linear settling only. settled covers writes made after the reset count has run out. A write made before then, while the bias and the follower still start and c1 and c2 still slew from 0 V, restarts the count, and settled can rise before ibp has settled (lower range, Q = 4). No bench of the project compares the settling of ibp from power-up with the counts.

## Control logic

hakea_ctrl is written over a parallel interface. A write is a clock with wr high, and wdata = {upper, q[1:0]}. The register resets to the upper range at Q = 2.

| Port | Direction | Function |
|---|---|---|
| clk | input | clock of CLK_KHZ (parameter, default 1000 kHz) |
| rst_n | input | asynchronous reset, active low |
| wr | input | write strobe, sampled on the rising edge |
| wdata[2:0] | input | {upper, q[1:0]} |
| upper, q[1:0] | output | to the channel's pins, through buffers |
| settled | output | high once the settle count of the last write or reset has run out |

The routed block (104 instances after synthesis, 18 of them flip-flops, on a die of 141 x 147 um with its power ring) meets setup and hold at the slow and fast corners with a 5% derate at a 100 ns clock, ten times faster than its default clock (routed and extracted by OpenRCX, run L).

## Model

The model (model/hakea_band.py) takes Rx, alpha, beta, gm and gamma of each core, the follower's copy, the vrefx impedance and the capacitors from block simulations at the same corner and bias, as complex functions of frequency. It agrees with the transistors as follows (run M, extracted cores on both sides):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0, model against transistors | +1.05 to +2.88% | +1.00 to +2.82% | +0.99 to +3.15% |
| Q, model against transistors | -0.50 to +0.61% | +0.31 to +1.31% | -0.14 to +1.50% |
| output noise over the -3 dB band, model against the dr bench's integral | -1.03 to -0.02 dB | -0.78 to +0.02 dB | -1.19 to -0.04 dB |

The model runs 1 to 3% above the transistors in f0 at every corner. It leaves out the correlation between the noise of core 2 on c1 and on c2, the noise of the bias bank (which cancels to first order at the outputs), and the Y1 current on vrefx.

Over the imaster span (model, tt, `make sweep` on commit 9455741, doc/model-sweep.md), f0 follows the law within 0.97 to 1.02 in the lower range and 0.945 to 1.00 in the upper range at Q = 2, lowest at the top of each range:

![f0 against imaster](f0_imaster.png)

## Band-pass response and linearity

![Band-pass response](response.png)

The response above is the transistor run of the model bench (run P, extracted, tt, Q = 2).

THD at f0 grows with the input level as below (thd bench at 1 kHz, upper range, tt, extracted, run P). The rated 0.2 I_B peak gives -41.2 dBc.

![THD against input level](thd_level.png)

## Layout

The CCCCTA core is drawn by a klayout.db script with the kit's PCells, with the translinear loop devices and the doublet's input devices as common-centroid pairs, each loop NMOS in an isolated p-well. It measures 160.4 x 271.9 um (43,624 um2), passes the kit's DRC, and matches its schematic in the project's own LVS (netgen with the kit's setup). The largest distance of N+ from a substrate tie is 9.05 um against 20 um (LU.b). These are figures of the drawn core from run C2. The capacitors are 16 cap_cmim units of 28.8 um square each (1.249 pF a unit), and vref has 4 more units of decoupling. The channel's top level, the follower and the bias bank are not drawn yet.

![Drawn core](ccccta.png)

## Known limits

- **vds_margin.** At ss_cold, 5 kHz, the regulator's PMOS pair device of core 2 sits 15.7 mV short of saturation, and at ff_hot the top rung of the bank's q0 sink 65.5 mV short (extracted, run A2). The functional rows still hold at those corners. Three attempts are recorded in doc/notes/vds-margin-ff-hot.md.
- **gate_leak.** Gate tunnelling into the OTA tail node takes up to 6.50% of its diode current at ff_hot and 1.94% at tt, against 1% (extracted, run A1). f0_law, f0_vs_q and q_mismatch are met with it. Three attempts are recorded in doc/notes/gate-current.md.
- **THD over mismatch.** See Corners and mismatch. The fix that was tried for the lower range is described in doc/notes/thd-mismatch.md.
- **Supply rejection.** vref and vrefx follow about vdd/2 while c1 and c2 sit on vss, so supply ripple at f0 reaches the output 24.6 to 26.7 dB below the rated output for each mV of ripple (design review of the drawn channel, on the extracted cores of commit 32fd52d).
- **DC input current.** The benches drive about 115 pA of DC into iin (their source sits at 0.53 V, below the pin's rest level). In the lower range, about 1.5 nA of DC input would take all of O2-'s range (same review, an estimate on the extracted cores). No DC input limit is rated yet.
- **Input at Q = 4.** The rated 0.2 I_B gives -31.1 to -33.2 dBc at code 0, where the internal swings are twice those at Q = 2, and one record did not settle in 20 periods (same review, extracted). The input rating holds at Q = 2 only, and no rating for the other codes has been measured yet.
- **Lower range dynamic range.** dr binds the upper range only. The lower range gives 40.05 dB at 200 Hz and 41.1 dB at 1 kHz (same review, extracted), against 44.1 and 44.6 dB in the upper range (extracted, run A1).
- **LVS by the sign-off.** The sign-off's own LVS does not read the kit's isolbox, so the project's netgen match stands in for it (signoff/pending).
