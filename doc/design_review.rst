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
       comb. The model bench (model_sndr, model_sfdr, idle tone) is not built yet and is listed as
       pending.
   * - 2
     - Trim searches and start-up on transistors cannot fit the CPU budget. A 4-step TRIM_LC search
       of 1024-clock counts costs hours, and a 5 us bias start-up adds 800 clocks to every run.
     - blocker
     - Trim codes from short block runs (periods over at least 8 cycles at a few codes, confirmed at
       the chosen code), DC runs seeded from a settled state with at most 30 clocks of warm-up, the
       whole calibration sequence checked in Icarus, a CI target of 30 minutes.
     - CPU time of every bench at the typical corner is recorded in the README. The calibration
       sequence in the decim bench is not built yet and is listed as pending.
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
     - decim bench, calibration to both ends of TRIM_LC. Not built yet and listed as pending.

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
     - convert bench (tapq_delay_min_ns, tapq_delay_max_ns). The decimator and its flow are not
       built yet and are listed as pending with this rule.
   * - 10
     - TRIM_LC needs an idle input, but nothing makes the input idle. With 44 % of full scale at
       reset the calibration lands the zero-input limit cycle on fclk / 3.
     - major
     - dowsa_cal gets start and done outputs and the rule that the receiver holds the input idle
       between them, or an input mute that it controls.
     - The calibration logic is not built yet; the rule and a test with a signal applied are
       listed as pending.
   * - 11
     - The 0.67 MHz test tone hides the third harmonic: at 2.01 MHz it folds to 1.99 MHz after 7.9
       dB of sinc2 droop, so a -60 dBc third reads as -67 dBc.
     - major
     - The model also runs a coherent tone near 0.3 MHz, and the worse SFDR and SNDR are reported.
     - ``tests/test_ideal.py`` runs both tones on the ideal loop. The model bench is not built yet
       and is listed as pending with both tones.
