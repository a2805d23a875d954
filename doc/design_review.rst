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
       vrefx, because it draws the mismatch of its two loop-bias copies.
     - ``thd`` prints vref_ripple_pct beside the THD; rows thd and function.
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

Deviations D3 and D4 change the plan and have not yet had the independent review that the
plan had.
