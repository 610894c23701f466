Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases through it. The table keeps each
fault that was shown, how the plan was fixed and which run or test now covers
it. A second reading of the plan added the retiming case, and the review of
the first circuit added cases 12 to 24, whose figures come from that review's
own runs of the first circuit (schematic) and of the ideal loop (model). The
review of the schematic after the corners were closed added cases 25 and 26,
and a reading of the work that followed from it added cases 27 to 31. A
reading of the documents against the benches added case 32. The figures in the
failing-case column are estimates from that analysis, not results of a
simulation run; the runs and tests that now cover each case are named in the
last column.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Quantization noise was booked 75 dB below a -6 dBFS sine, but a 1-bit
       second-order loop at OSR 64 gives 69 to 70 dB, so the SNDR estimate
       was about 68 dB and not 71 dB.
     - serious
     - SNDR budget rebuilt on 69 dB SQNR and 39 uV of thermal noise. The
       72 dB stretch row stays printed as out of this loop's reach.
     - ``sndr`` row at every corner, judged on the loop model with its noise
       estimate (``model`` bench), and the ``sndr_stretch`` row printed
   * - 2
     - OTA1 drives R2 and must hold the mean of X1 at (R2/Rd2) u. With the
       gain in place near 19 the +0.5 FS reading falls to 0.476 FS, and a
       model using the unloaded gain would disagree with the transistors.
     - serious
     - a1 cut to 0.08 (C1 = 6.3 pF), R2 = 300 kOhm, OTA gain aimed at 40 dB
       with at least 30 in place. The model is to drive each OTA's real load.
     - ``conversion_tt`` and ``conversion`` rows, ``int1_gain_db`` and
       ``int2_gain_db`` printed by the stability bench
   * - 3
     - At ff the RC product is 0.77 of nominal, so r falls from 1.5 to 1.16,
       SQNR drops near 66 dB and X2 swings past the OTA's range.
     - serious
     - r centred at 1.8 (1.4 to 2.3 over corners), a2 scaled down so X2
       stays small.
     - ``int1_peak_v`` and ``int2_peak_v`` printed by the modulator and
       model benches at every corner, ``sndr`` row at ss and ff (model)
   * - 4
     - Both DACs had one polarity, but DAC1 reaches the comparator through
       two inversions and DAC2 through one, so one path fed back positively.
     - serious
     - Node rule: DOUT = 1 puts VREFN on S1P and S2P and VREFP on S1N and
       S2N. The top level is wired by that rule.
     - ``conversion_tt`` (a wrong sign rails the reading)
   * - 5
     - At ff and 70 C the OTA keeps its gain only within about +/-0.1 V a
       side, while the first coefficients swung +/-0.23 V at -6 dBFS.
     - serious
     - Swing budget of +/-0.08 V a side at tt and +/-0.1 V at the RC
       extremes, met through a1 and a2.
     - integrator peaks from the modulator bench, ``conversion`` at ff
   * - 6
     - Triode CMFB devices gated by each output are saturated at a 0.55 V
       common mode, so they rectify the swing and move the common mode by
       14 to 35 mV.
     - serious
     - Common mode averaged through two matched res_high_po resistors onto
       one triode device, against a reference device gated by VCM.
     - ``wakeup`` row (10 mV window), CM phase margin rows. The CMFB
       loop is broken in place between the averaging resistors and the
       sense gate.
   * - 7
     - A NAND of CLK and CMP_EN inverts the comparator clock, so it decides
       on the wrong edge and sits in evaluation while disabled.
     - minor
     - AND gate (NAND and inverter) on AVDD.
     - comparator bench (``decision_ns`` is taken from the CLK rising edge,
       ``strobe_margin`` row)
   * - 8
     - An always-on switch copy in the input path sees 0.15 to 0.45 V less
       gate drive than the DAC switch and cannot match it.
     - minor
     - Copy removed. DAC switch resistance held below 0.1 % of Rd1.
     - DAC bench (``ron1_ohm`` below 200 Ohm), ``conversion`` rows
   * - 9
     - Deep n-well perimeter leaks 0.12 pA/um at 70 C, more than the 20 nA
       booked for two rings.
     - minor
     - Well line raised to 40 nA, margin 40 nA.
     - ``pd_current`` row at ff
   * - 10
     - At ss the DVDD-gated reset switch has about 0.3 V of overdrive over
       its body-biased threshold, not 1.25 V.
     - minor
     - Reset switches sized at ss.
     - ``wakeup`` row at ss
   * - 11
     - The SR latch drove the DACs directly, so each DAC edge came when the
       StrongARM finished. Its delay grows by 2.3 tau for each tenfold drop
       of the input, which spreads the edges by about 0.2 ns rms at ss and
       costs about 6 dB of SNDR, while a model with one delay per corner
       does not see it.
     - serious
     - A flip-flop between the SR latch and both DAC drivers, clocked at a
       fixed on-chip delay after CLK rises, beyond every normal decision
       time. The model must carry that delay and retune r.
     - ``dac_edge_spread`` (DAC edge at 1 mV against 100 mV, at most 50 ps)
       and ``strobe_margin`` (strobe after the slowest 1 mV decision, at
       least 2 ns) from the comparator bench at every corner. The model
       bench measures each DAC node's edges after the comparator's clock at
       its own corner and carries them with integrator 2's lag (``sndr``
       rows).
   * - 12
     - The strobe delays the DAC edges with no compensation. The ideal loop
       with those delays and each corner's RC product gives 62 to 66 dB
       SQNR with r = 1.8, short of the SNDR row before any noise.
     - serious
     - Direct path Rz in series with C2 (Cz across it) and a resonator Rg,
       with r, tau_z and g chosen by sweeping the ideal loop over the
       corners, the crossings and a grid of RC products and delays. The
       loop's cases also carry integrator 2's lag (14 to 21 ns) and both
       integrators' gains in place, which the transfer bench measures.
     - ``make loop-sqnr`` and ``make loop-sweep`` (ideal loop in
       ``stedra/model.py``), with the known-answer tests in
       ``tests/test_model.py``; ``make transfer`` (transfer bench, tests in
       ``tests/test_transfer.py``); the ``sndr`` rows of the model bench,
       which reads those delays and gains at each corner.
   * - 13
     - The CM loop has about 20 dB of DC gain against replica errors of a
       few percent, so integrator 1's CM ends 30 mV high at ss, 13 mV low at
       ff and up to 82 mV off in a mismatch sample.
     - serious
     - Integral action: an error amplifier on two trim fingers of each
       footer.
     - ``wakeup`` and ``wakeup_mismatch`` rows (final CM printed), CM phase
       margin rows of the stability bench
   * - 14
     - Rd2 as one 2.1 MOhm strip is an RC line whose current reaches 32 to
       48 % of its step by the next sample, which the kit's lumped model
       hides.
     - serious
     - Rd2 as a T network of 150 kOhm arms, the resonator's arms as chains
       of eight pieces.
     - ``dac2_next_share`` row (dac2_settle bench), the transistor spectrum
       at tt, ss and ff (``make spectrum-fast``) against the model
   * - 15
     - Without Cz the feedback above 1/(2 pi Rz C2) is Rz into the 0.3 to
       0.5 pF at S2, which costs OTA2 about 30 degrees.
     - serious
     - Cz across Rz (now 0.2 pF with C2 = 1.34 pF). The OTA's inputs in
       fact put about 3.8 pF on S2, which makes OTA2's loop slow rather than
       unstable; C2 was doubled against it (failure notes).
     - ``int2_dm_pm`` row, stability bench with Rz, Cz, the resonator and
       the comparator as loads; integrator 2's lag printed by the transfer
       bench (``make transfer``)
   * - 16
     - An input common mode 25 mV off VCM reaches the outputs through the
       inverters' own CM gain, and the CM settles through C1 slowly enough
       to leave the window after READY.
     - serious
     - As 13, and a wake-up run long enough to see the settled CM.
     - ``wakeup_input_cm`` row at VCM - 25 mV and + 25 mV (wakeup_incm
       bench); the wakeup bench runs 6 us and prints the final CM of both
       integrators
   * - 17
     - A 10 MOhm Rg strip lags 40 degrees at 45 kHz, so the notch moves.
     - minor
     - Rg as a T network with chained arms, carried by the ideal loop.
     - ``make loop-sqnr``; the ``sndr`` rows, where the transfer bench
       measures the resonator's gain in place (``resonator_gain``)
   * - 18
     - The plan's ranges of r and tau_z held failing pairs.
     - minor
     - r, tau_z and g swept together over corners and crossings.
     - ``make loop-sweep``
   * - 19
     - The CMFB devices were placed both in the input rows and in rows of
       their own.
     - minor
     - A common-centroid row of their own.
     - The drawn core (``make layout``), with the sense pair in its own
       ABBA row, matched by LVS in ``signoff run signoff/ota.toml``
   * - 20
     - A core-alone UGBW bench biased from ideal gate voltages would not
       follow IBIAS.
     - minor
     - The OTA configuration's bench biases the extracted core from the
       schematic CVB bias.
     - ``ota_ugbw`` row of the OTA configuration, on the extracted core
   * - 21
     - The decks included the standard-cell SPICE by an absolute kit path.
     - minor
     - The configuration's ``[spice] include`` with ``$PDK_ROOT``.
     - CI on a clean clone
   * - 22
     - The sequencer's comment put DEC 10 ns after the rising edge, and
       DEC's margin to the CLK falling edge was nowhere shown.
     - minor
     - Comment corrected, margin printed at every corner.
     - ``dec_margin`` row (comparator bench)
   * - 23
     - The forward-bias row held by 7 mV at ss.
     - minor
     - Header resistor sets the ss current, so the CM redesign keeps 20 mV
       or more of margin.
     - ``dtmos_forward_bias`` row at ss (ota bench)
   * - 24
     - The transistor spectrum gave 59.4, 54.4 and 60.5 dB at tt, ss and
       ff, against 65.7, 63.4 and 65.6 dB for the ideal loop. DAC1's halves
       had unequal rise-to-fall differences, an even-order error.
     - serious
     - Both DACs driven by twin retiming flip-flops with equal loads, the
       DAC's real edge times put into the ideal loop, the transistor
       spectrum a make target outside CI with a check of the simulation's
       accuracy.
     - ``dac_edge_asymmetry`` row (comparator bench), ``make spectrum`` and
       ``make spectrum-accuracy`` recorded in the verification notes; the
       ``sndr`` rows, whose model carries each DAC node's own rise and fall
   * - 25
     - A 4096-clock transistor spectrum with the sequencer's standard cells
       takes five to six hours a corner, so no figure that depends on it can
       be shown within the work on a change.
     - serious
     - The 4096-clock spectrum runs with the stand-in sequencer, which is
       static during the record; one short pair of records at tt, with the
       cells and with the stand-in, shows that the stand-in changes nothing
       but the run time.
     - ``make standin-check`` (holds, verification notes); the 4096-clock
       records at tt, ss and ff (``make spectrum-fast``) are not on record
       yet and stand in the pending file
   * - 26
     - The noise transfer function follows r and tau_z times the RC product,
       which spans 0.72 to 1.35 when the passives run against the
       transistors, and no single set of r, tau_z and g holds 70 dB there.
     - minor (not a corner of the specification)
     - Recorded with its analysis; a tuning of C1 and C2, or a loop less
       sensitive to the RC product, comes after the specification stands.
     - ``make loop-sqnr`` (ideal loop) and ``make model-crossings`` (loop
       model with noise) at both crossings, the ``ideal_loop_crossings`` row
       of the pending file
   * - 27
     - The C1 fault makes the transfer bench report integrator 1's gain
       several times the ideal, and a model that refused such a gain would
       stop with an error, which signoff does not count as a caught fault.
     - serious
     - The model prints ``sndr_db`` for any finite parameters, clipping
       each integrator at the OTA's measured range and noting it; only a
       missing or non-numeric parameter is an error.
     - ``c1_small`` fault caught by ``spec:sndr``; tests of a railing loop,
       an overloaded loop and missing or garbled parameters in
       ``tests/test_loop_model.py``
   * - 28
     - In a mismatch sample a separate block deck draws other device values
       from the same seed, so a model fed from block benches would carry
       another circuit's offsets and DAC levels.
     - serious
     - The agreement bench takes both OTAs' offsets (summing nodes held in
       reset before INT_RUN), the comparator's trip, each DAC node's levels
       and edges from the transistor modulator run itself; the block
       benches give the gains, lags and RC product.
     - ``model_agreement_mismatch`` (three samples at tt)
   * - 29
     - The model's done-line named rows of the OTA core and the logic, and
       its datasheet needed the drawn core, so it could not close on its own.
     - serious
     - The datasheet is taken last, on its own; the model's work closes on
       its own rows.
     - The datasheet's sign-off run
   * - 30
     - At ff and 70 C the OTA keeps its gain only within about 0.1 V a side,
       so ff is where the transistor loop could compress, and a linear model
       has no swing limit.
     - serious
     - ff joins the spectrum comparison, and the model clips each
       integrator at the OTA's measured output range (where its gain has
       halved, from the OTA range deck).
     - ``ota_range_v`` printed by the model bench and the clip tested in
       ``tests/test_loop_model.py``; the model against the 4096-clock
       transistor spectrum at tt, ss and ff is not on record yet (pending
       file)
   * - 31
     - The 4096-clock transistor spectrum at the RC-against-transistor
       crossings falls under 66 dB while every corner holds, because
       integrator 2's lag widens the span of loop delays that one set of
       coefficients must cover.
     - serious for the product, not a corner of the specification
     - Recorded and listed. After the specification stands, integrator 2's
       lag is to be cut or the RC product tuned.
     - ``make model-crossings`` (64.10 and 66.42 dB, model) in the
       verification notes; ``make spectrum-crossings`` not on record yet;
       both in the pending file
   * - 32
     - No document gave the input common-mode range or PD's state at
       power-up, and a guess at either could miss the wake-up row.
     - serious
     - A table of operating conditions ahead of the results.
     - ``wakeup_input_cm`` row, ``make incm-sweep``, the sequencer's reset
       test
