Design review
=============

The plan of the channel went through a design review before design and a second review later,
each from the requirements and the plan alone. Each finding below has the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. Bench names are
those of ``signoff/hakea_band.toml``. Every figure in the tables is from the schematic, in the
bench named beside it (``signoff sim`` at the corner given, or the sign-off run of .ci/run), except
the ``devices`` figures, which come from single kit devices. Findings that the transistors turned up during design are
at the end.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Unused outputs (Z2+, Z1-) dumped on the unbuffered vref: tens of mV of ripple against a
       28 mV swing of c1.
     - Fails outright
     - vref carries gate current only. Z2+ returns to vrefx, Z1- goes to vss. Y1 also sits on
       vrefx, because it draws the mismatch of its two loop-bias copies. Once the core was drawn,
       its OTA nodes coupled 2.1% ripple onto vref, and vref got 5 pF of decoupling.
     - ``thd`` prints vref_ripple_pct beside the THD; rows thd, function and vref_ripple (at
       most 1% of the c1 swing at all four settings).
   * - R2
     - Loop NMOS with bulk on vss: Rx 16% low and 7.5% second harmonic in the X current.
     - Fails thd
     - Loop NMOS in isolated p-wells with bulk on source (isolbox diodes in the schematic),
       PMOS bulk on source.
     - ``thd`` prints h2_dbc; ``ccccta_block`` prints rx_ratio against n U_T/(2 I_x)
       (stretch row core_rx).
   * - R3
     - k taken as a free ratio: f0/law up to 1.37 at ff_hot, or Q near 2.35.
     - Fails f0_law or q_mismatch
     - Doublet with input units 11:3 (k = 1.485 from geometry); every ratio uses k = 1.5.
     - Rows f0_law and q_mismatch; ``ccccta_block`` prints gm_ratio against
       I_tail/(2 k n U_T) (stretch row core_gm).
   * - R4
     - f0 budget added instead of multiplied; 1 GOhm across imaster.
     - Fails f0_law at ff_hot
     - Budget as a product; imaster with 10 GOhm; the law uses the nominal I_B set through
       imaster.
     - Row f0_law at ff_hot, both ends of both ranges.
   * - R5
     - A range switch off by its gate leaks 1 nA into an 8.75 nA branch at ff_hot.
     - Fails f0_law, lower range
     - Current steering everywhere with the off device at V_GS of -0.25 V or less; Q steered at
       the master level.
     - ``biasbank_range``: row ib_range (I_B within 2% of the nominal in both range states at
       ff_hot), binding.
   * - R6
     - Follower crossover at 10 times f0 against its input pole: 22 to 27 degrees.
     - Fails stability
     - Input pin as the dominant pole, amplifier pole at 3 times the crossover, loop gain
       about 3.
     - Row stability at every corner and both ends of both ranges.
   * - R7
     - Voltage window of the loop nearly closed at ss_cold.
     - Margin
     - Wide loop PMOS and Z mirrors; vref from a replica of the window.
     - ``vds_margin`` prints the worst V_DS margin at ss_cold, top of the upper range, with the
       thd input applied.
   * - R8
     - THD terms added as powers (-38.7 dBc as magnitudes).
     - Margin
     - Doublet OTAs; budget by magnitudes.
     - Row thd at both ends of both ranges.
   * - R9
     - DR signal taken as 0.2 I_B rms.
     - 3 dB high
     - Signal is 0.2 I_B peak over the square root of 2.
     - Row dr; the deck states the amplitude.
   * - R10
     - vrefx impedance in series with Rx2.
     - Fails f0_law with a small buffer
     - Z2+ return leaves only the tracking error on the buffer.
     - Row f0_law at the top of the upper range; row stability covers the buffer loop.
   * - R11
     - Power-up and ring-down longer than the measurement windows.
     - Margin, CPU time
     - Windows open after a measured settle criterion.
     - ``thd`` and ``function`` print settle_ms and give no figure when the last period has not
       settled before the window opens.
   * - R12
     - Range change while running puts charge on c1.
     - Margin
     - Each branch and its cancelling copy hang off one switched node.
     - ``mode_change`` prints the peak c1 excursion and the resettle time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - NMOS diodes at ff_hot: a 1/6 loop NMOS at 0.75 nA sits in triode, so the CCCII cannot
       cover the 25:1 span there.
     - Fails f0_law at ff_hot
     - Confirmed: ``devices`` at ff_hot gives 17 mV at 1 nA, and f0_law at ff_hot, 200 Hz comes
       to 1.97 (Rx 0.38 and gm 1.87 of the law in ``ccccta_block``). Inside the loop, M3 copies
       the V_DS of M1. The level shift of the diodes is not built, so the case is open.
     - Rows f0_law and f0_vs_q at ff_hot, listed in signoff/pending.
   * - S2
     - A Q code bit without effect still passes every row, because f0_vs_q records only the
       spread of f0.
     - Fails silently
     - ``f0_vs_q`` measures Q at all four codes and gives no figure unless each lies within
       25% of 4/N.
     - Rows q_code0 to q_code3 (the project's own); the test of the measurement plants exactly
       this case.
   * - S3
     - Power-up at Q = 1 or 1.33 with a Z2+ gain of 1.03 can latch vrefx high.
     - Fails function
     - Confirmed at tt, 1 kHz: vrefx stayed at 0.965 V. The sink of the vrefx buffer went from
       0.4 to 1.2 imaster; with that, a Z2+ gain of 1.08 still powers up cleanly.
     - ``powerup`` at codes 2 and 3, both ranges, with the Z2+ gain set to 0.97 and 1.03
       (rows powerup_c1 and powerup_vrefx).

Found in design
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Plain NMOS copies in weak inversion: the lv NMOS gains about 40% of current from
       V_DS = 0.15 V to 1.0 V, so copies at another V_DS were 19 to 44% off.
     - Fails f0_law and the tracking factors
     - Stacked-diode cascodes on every NMOS copy; M3 cascoded from a replica on M1.
     - ``devices`` prints nmos_drain_gain_pct; ``ccccta_block`` prints the Z gains and the X
       offset.
   * - D2
     - With four times wider NMOS mirrors in the core, 19 of 200 mismatch samples found no
       operating point or one with c1 at -0.92 V.
     - Fails q_mismatch
     - Change taken back. The PMOS loop devices have their bulk on source, and their n-well
       diodes to the substrate were not in the schematic, so nothing clamped c1 below vss there.
       Every PMOS well off the supply now has its junction (the kit's ddnwpsub, the nearest
       model of an n-well to substrate junction, sized by the well).
     - ``q_mismatch`` prints c1_v, the c1 level at the operating point of each sample.
   * - D3
     - vref is the midpoint of a replica stack across the supply, not a branch biased from
       imaster, so its current runs from 0.2 nA (ss_cold) to 40 nA (ff_hot).
     - Margin
     - Kept, because only a stack across the supply follows the window as vdd moves. vref
       carries gate current only. At ss_cold the node is estimated (not measured) at about
       150 MOhm, so 10 pA of gate tunnelling would move it by about 1.5 mV.
     - ``biasbank_range`` prints vref with both window edges at each corner; ``gate_leak``
       prints vref_leak_pct, the net gate current on vref over its branch current.
   * - D4
     - The follower reaches a loop gain of 2.1 to 2.4 with a PMOS input device, not 3 with an
       NMOS one: an NMOS input lost its diodes to triode at ff_hot, and a gain of 3 put the
       amplifier pole at only 2.6 times the crossover.
     - Margin
     - Kept. The input resistance at the lowest bias is 8.3 to 9.5 MOhm against the 1 GOhm
       source (``infol_dc`` at the three corners, run with ``signoff sim``).
     - Row stability; ``infol_dc`` and ``infol_loop`` at the block level.

   * - D5
     - Gate tunnelling on the OTA tail node of each core takes 6.5% of the tail current at
       ff_hot and 1.9% at tt, because the tail units are 30 to 60 um long and the share grows
       with the square of the channel length.
     - Fails the project's row gate_leak at ff_hot and tt
     - Open: shorter tail units at the same W/L, or a gate buffer on it.
     - Row gate_leak.

Review of the first cut
-----------------------

The channel as built was read with the requirements by a reviewer who had no part in it. Each
finding below has its test or run. Figures are from the schematic, each in the run named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - The function deck fixed top = 1, so 200 Hz and the lower 1 kHz setting never ran. At
       ff_hot, 200 Hz the tones came out 4.5 to 8.9 dB off against 3 dB.
     - Fails a row
     - The locked function rows run at both ends of both ranges. f0 at ff_hot, 200 Hz is now
       1.01 to 1.11 of the law (``f0_law`` at ff_hot, schematic).
     - Rows function_typical and function_corners at all four settings.
   * - A2
     - The settle check compared the last period with itself, so it could never fire.
     - Measurement wrong
     - A record counts as settled only where two whole periods before the window lie within
       the tolerance.
     - tests/test_post.py: a record still moving, with the decks' own window, must fail;
       ``thd`` and ``function`` print settle_ms.
   * - A3
     - The follower's drive node sat at 81 to 94 mV at ss_cold, 5 kHz, its sink at 41 to 52 mV
       of V_DS, and its loop gain fell to 1.39.
     - Margin
     - Input device in its own n-well on iin, six-rung bias stacks. The drive node sits at
       235 mV at ss_cold with 22 nA, and the loop gain is 2.53 to 2.65 at ss_cold and ff_hot
       (``stability``, both corners, all four settings).
     - ``vds_margin`` covers the follower and the output rung of every stack; ``stability``
       prints loop_gain_follower.
   * - A4
     - vref's replica used a single N4 device where the core has a stack, and vds_margin
       sampled two instants at the law's f0.
     - Measurement wrong
     - vref's replica is built from the core's P3 fingers and N4 unit. vds_margin drives at the
       f0 that it measures and takes the minimum over 48 instants of a period, over the cores,
       the follower and the bank.
     - Row vds_margin at every corner: +4.2 mV (ss_cold), +21.7 mV (tt), -64.2 mV (ff_hot, the
       bank's top rungs, listed in signoff/pending).
   * - A5
     - Power-up was shown at tt only.
     - Start-up not shown
     - powerup runs at every corner, the bottom of both ranges, Q of 1 and 1.33, Z2+ gain of
       0.97 and 1.03.
     - Rows powerup_c1 and powerup_vrefx at every corner.

Changes to the plan made in design
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Loop currents down to 0.66 nA at the bottom of the lower range: at ff_hot every NMOS
       diode there runs in triode, and f0_law came to 1.97 at 200 Hz.
     - Fails f0_law at ff_hot
     - The bank feeds the upper range's currents in both ranges, and each core divides every
       coefficient-setting output by five (two of ten PMOS fingers, five equal NMOS units in
       series). The loop current never falls below 3.3 nA.
     - Rows f0_law and f0_vs_q at every corner; ``devices`` prints fifth_ratio.
   * - C2
     - M3's drain on g1 made its V_DS move with x, and its triode slope put Rx at 0.38 of the
       law at ff_hot.
     - Fails f0_law at ff_hot
     - M1's drain is regulated to a replica of the P3 level by followers, a PMOS pair and an
       NMOS mirror, so M1 and M3 share V_DS with no cascode.
     - ``ccccta_block`` (core_rx, core_gm); the regulator loop of each core is in ``stability``
       through a Tian probe between the core's d1 and sense pins.
   * - C3
     - NMOS copies of a diode at a few nA run 40 to 90% high at ff_hot.
     - Fails f0_law
     - Self-cascoded NMOS units (2.4u/30u over 0.3u/60u) for the loop bias, two-rung units for
       the X mirrors and the OTA sinks.
     - ``devices`` prints unit_diode_mv and unit_copy_pct; ``ccccta_block`` at every corner.


Review of the changed plan
--------------------------

Changes C1 to C3, with vref from the window replica and the follower's own n-well, went to a
reviewer who had no part in them and who got the requirements, the first plan and a summary of
the changes with their figures. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - In the lower range the DC offset on c1 (follower bias and its cancellation, Z1+ and the
       Y2 current, all at upper-range size) is absorbed by OTA2, whose full scale is divided by
       five. At a 3 sigma offset of 0.1 of the upper-range I_B, the reviewer's model of the
       doublet gives THD of -25 dBc, and about a third of samples would miss -40 dBc.
     - Margin (yield)
     - Not built. Tried on a branch with its core drawn: O2- undivided in the lower range and
       Z2- divided by 25 (five P3 fingers in series, five N4 units in series on an N5 diode of
       five units). It meets -40 dBc in 8 of 8 samples at 200 Hz on the extracted cores, but c1
       then settles 10.94 mV from vrefx at ff_hot against 10 mV (powerup_c1), both from
       signoff sim on commit d4dc7c6. The offset comes
       from the follower's stacks, core 1's Z+ mirrors and core 2's loop bias (note on THD over
       mismatch).
     - benches/thd_mismatch.toml (eight samples a setting at tt, run by hand): on the schematic
       of commit 9261d48, 6 of 8 samples at 200 Hz miss. Listed in signoff/pending
       (thd_lower_offset).
   * - E2
     - The self-cascoded I_x sink under M2 at 148 mV of V_DS (ss_cold) has 16.5 nS of output
       conductance, which c1 would see through M2, lowering Q by up to a third in the lower range.
     - Margin
     - Not seen in the channel: Q at code 0 stays at 4.01 to 4.61 and at code 1 at 2.01 to 2.13
       at ss_cold, both ranges (``f0_vs_q``, schematic), because the sink's V_DS is 130 mV
       and more at the operating point and the worst instant lasts a small part of the period.
     - Rows f0_vs_q and q_code0 to q_code3 at every corner.
   * - E3
     - If O1+ and O2+ were left undivided, the band-pass output would be five times high in the
       lower range.
     - Fails function
     - All four OTA outputs of each core take the two-of-ten PMOS fingers and the five-unit
       NMOS string.
     - Rows function_typical and function_corners at both ends of the lower range.
   * - E4
     - The THD input of 20% of the OTA tail is ambiguous when the physical tail is five times
       the law current.
     - Measurement wrong
     - The input peak is 0.2 of the law's I_B (the divided output's full scale) in both ranges,
       as the thd deck states.
     - Row thd at both ends of both ranges.
   * - E5
     - The regulator loop had 2.8 degrees to spare against its 45 and no wire load on d1 and g1.
       On the drawn core (extracted) the regulator's phase margin fell to 9 degrees at ss_cold,
       1 kHz and 15 degrees at ff_hot, 5 kHz, because the routing puts 130 to 195 fF on d1, g1,
       ma, ta and r1.
     - Fails stability
     - The pole-splitting capacitor grew from 5u to 17u square (0.43 pF) and the regulator's
       tail fell from I_x/2 to I_x/4.
     - Row stability on the extracted core at every corner (doc/notes/regulator-extracted.md).
