Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. They
worked concrete cases through it by arithmetic on its own ideal equations and reported faults that they
could show. A second reading of the plan added four more cases. Every case below was fixed in the
plan or in the design, and each row names the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The limit cycle folds into the band. P minus N carries the carrier at about the level of a
       -3 dBFS tone, swept from 46 to 31 MHz, where sinc2 by 40 rejects it by only 54 to 60 dB. Ideal
       blocks give 55 to 57 dB SNDR and an idle tone near 1.7 MHz.
     - blocker
     - A 4-tap and a 5-tap moving sum at 160 MHz ahead of the sinc2 (nulls at 32 and 40 MHz), ring N
       sampled on the falling clock edge, M = 0.9 at 1.71 V.
     - ``tests/test_ideal.py``: the ideal loop through the decimator arithmetic gives 63 to 65.5 dB
       SNDR and at least 72 dB SFDR at three supply and delay corners, and 53 to 60 dB without the
       comb. ``tests/test_model.py``: the real-number model with ideal parameters reproduces those
       figures within 1 dB at two tones and two supplies. Model bench (model_sndr, model_sfdr at every
       corner, and the idle tone printed).
   * - 2
     - Trim searches and start-up on transistors cannot fit the CPU budget. A 4-step TRIM_LC search
       of 1024-clock counts costs hours, and a 5 us bias start-up adds 800 clocks to every run.
     - blocker
     - Trim codes from short block runs (periods over at least 8 cycles at a few codes, confirmed at
       the chosen code), DC runs seeded from a settled state with at most 30 clocks of warm-up, the
       whole calibration sequence checked in Icarus, a CI target of 30 minutes.
     - CPU time of every bench at the typical corner is recorded in the README. The decim bench runs
       the calibration RTL against the model to both ends of each trim.
   * - 3
     - ring_settle can never read within 1 %. Only the 15 rising transitions a period draw current
       from vdda, so a window of one stage interval still passes most of the ripple.
     - major
     - Each ring's current is averaged over two stage intervals of the new level in a centred
       window, the worse of the up and down steps is kept, and legs and drivers get 0.25 ns at ss
       -40 C. The comparator drives the step.
     - vco bench (ring_settle at every corner) and ``tests/test_ring.py`` (a synthetic pulse train
       with a known step in both directions).
   * - 4
     - A 4-bit TRIM_VCO of plus and minus 30 % cannot cover the ring current, which moves by 0.56
       to 1.65 times between ss -40 C and ff 85 C. At ff, code 0 leaves f_high at 0.93 fclk.
     - major
     - Both trims have 5 bits and scale by (16 + code) / 27, from 0.59 to 1.74 times.
     - vco bench (ring_low, ring_high, the found code and the untrimmed ratios at every corner) and
       pwm bench (lc_freq, lc_clear, the found code and the untrimmed frequency).
   * - 5
     - Each 120-clock DC run starts cold, and the balanced ring, comparator and zero-current bias
       are exact solutions that a noiseless transient may never leave.
     - major
     - Runs start from a settled state with a small asymmetry, warm up for at most 30 clocks, and
       the decimation is aligned so the last word covers the last 86 clocks. Bias start-up is shown
       from a supply ramp.
     - convert bench (convert_tt, convert_corners) and bias bench (bias_startup).
   * - 6
     - SAFFs comparing adjacent taps see crossings near 0.5 V and 1.2 V at ss, 1.71 V, -40 C, so an
       NMOS-input SAFF resolves every other state slowly or at random.
     - minor
     - Each SAFF compares its tap with vm from a shorted replica of the ring stage.
     - vco bench: missed and late decisions counted for each crossing type at every corner.
   * - 7
     - Near the top of its range the PWM half period approaches the 6.25 ns clock, so counting raw
       PWM edges can miss some.
     - minor
     - TRIM_LC counts edges of the PWM divided by two.
     - decim bench, calibration to both ends of TRIM_LC (dowsa_cal divides the synchronised PWM by
       two and counts its edges over 1024 clocks).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - The start-up trims are found at one supply and temperature and then kept. A reset at 1.89 V
       followed by a fall to 1.71 V raises the ring frequency by about 10 %, and a proportional-to-
       temperature bias current grows 1.5 times from -40 C to 85 C, so the high ring can pass 0.9
       fclk while every bench, trimming at its own corner, passes.
     - major
     - The vco and pwm benches keep the code found at their corner and simulate the same process at
       the other supply and temperature extreme, and report the worse figure.
     - vco bench (ring_high_drift, ring_low_drift) and pwm bench (lc_clear_drift), rows of the
       project's own configuration.
   * - 9
     - Nothing times the path from the samplers to the decimator. Ring N's words, launched on the
       falling edge, arrive late in the cycle, and a flow with an ordinary input delay reports
       positive slack for both rings.
     - major
     - The convert bench measures the least and greatest clock-to-tapq delay at each corner. The
       flow will use them as input delays with propagated clocks, ring N from the falling edge, and
       ring P is captured on the falling edge.
     - convert bench (tapq_delay_min_ns, tapq_delay_max_ns); flow bench (decim_setup, decim_hold),
       with 0.74 and 3.70 ns as the least and greatest input delays, ring N from the falling edge and
       captured by a falling-edge register.
   * - 10
     - TRIM_LC needs an idle input, but nothing makes the input idle. With 44 % of full scale at
       reset the calibration lands the zero-input limit cycle on fclk / 3.
     - major
     - dowsa_cal gets start and done outputs and the rule that the receiver holds the input idle
       between them, or an input mute that it controls.
     - decim bench: the calibration with a tone applied from reset until start finds the same codes
       as with the input idle; the rule is stated at the cal_start port.
   * - 11
     - The 0.67 MHz test tone hides the third harmonic: at 2.01 MHz it folds to 1.99 MHz after 7.9
       dB of sinc2 droop, so a -60 dBc third reads as -67 dBc.
     - major
     - The model also runs a coherent tone near 0.3 MHz, and the worse SFDR and SNDR are reported.
     - ``tests/test_ideal.py`` runs both tones on the ideal loop; the model bench runs both and
       prints the worse (sndr_db, sfdr_db) and each tone's figures.

Review of the first cut
-----------------------

The first cut, converting at the three corners on the schematic, was read as a designer would at a
review: every cell, bench and measurement, one loop waveform at tt, the sampled words of the tt DC runs,
and short single-cell runs. Each case below names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The settling measurement cannot recover a known answer. A perfect step reads 0.66 to 0.69 ns,
       because the window spans one ripple period of the top rail alone, and the final value from the
       last ten windows of a 25 ns record hides a slow tail (a 2 % tail of 20 ns reads 5.6 ns).
     - major
     - Each ring's current is read at both of its own rail pins and averaged, over a centred window of
       two stage intervals (the two rails' pulses differ in shape, so one interval leaves a 15 f
       ripple), with the final value from a 100 ns hold. The former figure is printed as
       settle_former_ns and gates nothing. Decoupling on vbn and vbp was raised to 7.2 pF each.
     - ``tests/test_ring.py`` (perfect step, a 0.15 ns pole, a 2 % tail of 20 ns, both directions);
       vco bench (ring_settle, still open: the stage transition under way at the edge sets a floor
       above 1 ns, see the design notes). The model takes each ring's response from the lag of its
       phase after four steps of each direction and the slow part of its current, read back on
       synthetic rings in ``tests/test_ring.py``.
   * - 13
     - The TRIM_VCO legs starve at ss, -40 C. Their NMOS switches sit at vbn and lose their overdrive
       to the body effect, so the current falls from code 19 to 20 and from 27 to 28.
     - major
     - Each leg is switched at its source by a PMOS of one unit per current unit, gated by the
       complement, and the leg diode has an always-on switch of the same density.
     - trim bench (trim_vco_rule, 3 % at most, and trim_vco_monotonic) at every corner and at the
       crossed corners.
   * - 14
     - At ss the +50 % code is 8 % short of the -50 % code, an even-order part of 4.6 %.
     - major
     - The cause was the bench's half-clock read, which caught ring P's words while q still fell at
       ss and lost a cycle on a misread word. The bench now reads each word one full clock after its
       sampling edge, as the decimator captures it, and the faster SAFF settles well inside the clock.
       The rings themselves follow f_low + (f_high - f_low) D with no pull toward 3/4 of the clock.
     - convert bench (even_order_pct, own row of 0.5 % at most); ``make even-order`` at ss from
       -75 to +75 % with each ring's advance against the duty (doc/even_order_ss.md).
   * - 15
     - A 15-stage ring can run with three edges for tens of clocks.
     - major
     - A word counts as valid only when it holds exactly one edge, and the decimator arithmetic holds
       the last advance over an invalid word. The rings fell to one edge at every corner without an
       added device.
     - vco bench (ring_modes, clocks to 64 valid words in a row from a three-edge start, 100 at most);
       ``tests/test_decim.py`` (valid words and the hold); decim bench (a three-edge start of 200
       clocks in the model, the RTL counting the same 398 invalid words and matching the model's
       decimator word for word).
   * - 16
     - At ss the latest sampled-tap change comes 3.6 ns after its sampling edge, past the 2.8 ns of
       the half-clock read, and the aperture differs between rising and falling crossings.
     - major
     - With its tap low, the SAFF's input device is off and the reference device alone, its gate at
       vm, pulled the sense node down in 2.4 ns. The input pair is 4 um wide, so the median decision
       at ss settles in 1.2 ns and both apertures lie within 12 ps of each other, and each clock branch
       evaluates on a delayed edge. A tail of about one decision in 2600 still settles late at ss
       (3.23 ns), so tapq_settle stays open there.
     - convert bench (tapq_settle, invalid_words); vco bench (aperture delays for rising and falling
       crossings), which the model bench measures again and the model reads the taps with; flow
       bench (input delays from the measured clock-to-tapq delays).
   * - 17
     - The integrator bench fixes C_int at the typical code, so the phase margin at the trim's ends is
       not shown.
     - minor
     - The bench uses the front end's own C_int with its switches at TRIM_LC codes 0 and 31 and
       reports the worse margin.
     - integ bench (pm_diff, pm_cm).
   * - 18
     - The comparator's tail sits near 75 mV at ss, -40 C, and its thresholds follow the mobility, so
       the limit cycle at a kept code moves by 30 % from 1.71 V, -40 C to 1.89 V, 85 C.
     - major
     - Not fixed. Three attempts are recorded in the design notes (a VDD-referenced hysteresis
       servo, a degenerated pair fed from the ring reference, a divider lifting the input common
       mode); each either stalled ngspice's operating point at some corner or sample or left the drift
       above the window.
     - pwm bench (lc_freq, lc_clear met; lc_clear_drift open and listed).
   * - 19
     - The sinc2 and the comb lose 4.3 dB at 1.5 MHz and 7.9 dB at 2 MHz, so a figure at low tones
       overstates the band edge.
     - minor
     - The datasheet gives the model's SNDR and SFDR against tone frequency across the band, with the
       droop.
     - ``make sweeps`` (model, tt parameters, 0.1 to 1.9 MHz) and the datasheet's plot;
       ``tests/test_decim.py`` reads the droop back (4.27 dB at 1.5 MHz, 7.93 dB at 2 MHz).

Review of the model and logic
-----------------------------

With the model, the logic and the datasheet built, the whole was read again: every cell and bench, the
model's noise and settling paths, the RTL's capture and decode, the layout script and the records of a
clean-clone run, with runs of the model at other seeds, tones and levels beside it. Rows 25 and 26 come from
a reading of the CI budget work and of the DC runs decoded clock by clock.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The model's SFDR is set by the lag asymmetry
       Δ = (τ_down,P - τ_up,P) - (τ_down,N - τ_up,N), read from four steps whose single readings scatter by
       60 to 100 ps with the ring phase at which the edge lands, so the row passed or failed on the reading.
     - major
     - The ring pair's response run continues with the comparator ramped through its thresholds at the
       integrator's slope at two PWM rates (near 31 and 46 MHz). Each ring's mean frequency over whole PWM
       periods comes from a fit of its state crossings with the landing phase's own lag and the states'
       offsets, and its slope against the rate gives τ_down - τ_up. The error is a jackknife over PWM
       periods. The model takes this reading and the four steps a direction combined by their errors.
     - ``tests/test_lags.py`` (synthetic rings whose poles differ by 5 ps in both signs read back within
       2 ps, too few periods and a single landing phase refused); model bench (delta_ps, delta_se_ps and
       the SFDR at Δ plus and minus two errors, every corner and sample). The two-rate reading's error is
       4.8, 8.9 and 5.5 ps at tt, ss and ff, not the 3 ps planned, and larger in mismatch samples, which
       the pending list says.
   * - 21
     - The model carried 83 % of the bias-line noise power that .noise gave, and model_starve.sp loaded
       vbn and vbp with the decoupling alone.
     - major
     - The common noise density is sized so that the model's filtered in-band rms (its held samples and
       first-order corner) equals the .noise figure. The starve deck loads each line with every starve
       gate of both rings and the replica, which moves the corner from 2.4 to 1.7 MHz.
     - ``tests/test_noise.py`` (the model with only that noise gives back a known in-band rms within 5 %
       at corners of 1, 2.4 and 10 MHz); model bench (model_sndr, common_fm_noise_carried_ppm).
   * - 22
     - The transistor runs showed a common ring-speed change with input that the model cannot have, read
       from a window that is not a whole number of PWM periods.
     - blocker
     - Each DC run reads each ring's phase at every rising PWM edge from interpolated tap crossings, so
       P + N and P - N come over whole PWM periods, with the difference between the run's halves as its
       resolution. ``make linearity`` runs seven inputs at three corners and fits HD2 and HD3 on transistors
       and model, with the floor that the halves' scatter sets.
     - ``tests/test_phase.py`` (known phase ramps and PWM edges in both step directions to 1e-4, fewer
       than two periods refused); convert bench (pn_sum, pn_difference, common_change and even_order_pct,
       transistors and model side by side); doc/linearity.md. The common change is within the reading's
       scatter (about 0.1 to 0.2 % between halves), so no common term was added to the model.
   * - 23
     - Ring P's tap 7 carried 1.4 fF less than every other tap, which the extracted settling measured
       instead of the level change, and the rings' neighbours and switch buses differed.
     - major
     - A met1 plate on each ring's fold wire, a second live replica in ring N's rows beside the first, and
       ring N's switch buses run over ring P's rows to the same length. The layout script prints each tap's
       extracted load.
     - ``make loads`` in CI (every tap within 0.2 fF at tt, 0.13 fF drawn) and ``tests/test_layout.py``;
       vco bench (each ring's settling on the extraction); layout fault still caught by LVS.
   * - 24
     - The calibration waited for 64 valid words without limit, so a stopped ring kept cal_busy high.
     - minor
     - dowsa_cal ends with cal_error and the reset codes when no lock arrives within 1024 clocks of a
       settling wait.
     - decim bench, run cal_still (ring P's taps held low after the start: error at clock 1357 of a start
       at 300, codes 11 and 11) and ``tests/test_tb.py``.
   * - 25
     - convert_gain compared the transistors with a model whose ring levels were fitted to the same DC
       runs.
     - major
     - The convert bench's model takes its levels and lags from its own run of the ring pair, as the model
       bench does, and C_int from the trims' loop run. The fitted model is printed beside it and gates
       nothing.
     - convert bench (gain_error_pct, model codes and fit_* figures side by side).
   * - 26
     - A window reading of P + N scattered by about 0.2 % between the halves of one run, so the common
       change was neither shown nor excluded.
     - major
     - As row 22, with the halves' difference printed beside each figure.
     - convert bench and doc/linearity.md (halves columns).
   * - 27
     - The documents said a stopped ring ends the calibration with error, but a ring stopped on one edge
       gives valid words and the search ends without it.
     - minor
     - README and dowsa_cal say which words end it.
     - Wording only; no bench holds a ring on one edge.

Crossed corners
---------------

Each block's shortest bench ran once, outside CI, at the crossings of process, supply, temperature and
R and C that the specification allows beyond the three locked corners (``make crossed``, results in
doc/crossed_corners.md). The locked corners stay as they are.

- Bias start-up (1.56 to 2.10 us), TRIM_VCO (worst deviation 0.43 to 0.90 %, monotonic), both phase
  margins of the integrator at TRIM_LC 0 and 31 (at least 63.4 deg differential and 60.1 deg common
  mode) and the ring deck on the extracted pair (f_high 0.729 to 0.796 fclk after its search) met their
  rows at all eleven crossed corners. No block stopped working.
- The pwm bench ran at all eleven crossed corners on an earlier state of this work, before the last
  changes to the ring pair's tap capacitors, the ring reference and the samplers' load, which reach the
  loop only through the rings' load on the comparator. lc_freq (45.2 to 46.6 MHz) and lc_clear (0.43 to
  0.50) were met at all eleven; lc_clear_drift, open at the locked corners, missed at least at tt with
  high and with low R and C (0.037 and 0.031). The pwm and samplers' benches were not rerun at the
  crossed corners on this version, which the pending list says.
- The op-amp's output common mode is 21 to 27 mV off vcm at the sf and fs corners (integ bench), against
  4 mV or less elsewhere. It gates nothing, and the loop runs at those corners.

