Design review
=============

The plan was reviewed before design work by reading it against the kit's
model files, and a second reading of the plan and the specification added
three cases. Each finding below has the failing case as it was shown, its
severity, what we changed, and the bench or run that covers it now. Figures
quoted here come from ``signoff run signoff/dunring.toml`` on commit 85b1a83,
at tt on the schematic, unless a line says otherwise.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - NMOS follower peak detector at 0.40 V gate bias sits in weak
       inversion and reads about 16 mV for a 50 mV peak, so the loop would
       settle near 195 mV and drift with temperature.
     - blocks amplitude
     - Sum-of-squares detector of PMOS cells on the eight w nodes against
       four replica cells driven by IREF x R_set in res_high_po.
     - ``peakdet`` bench, row ``detector_balance`` (balance at
       100 +/- 2 mV); then the ``amplitude`` row on the ring bench.
   * - R2
     - The follower sits inside each section's feedback, so with the
       negative conductance off the ring gain is 0.98 to 1.04 over the
       corners and the amplitude would be set by clipping.
     - blocks amplitude, THD, settle
     - Designed loss pair in strong inversion, its tail a unit of the
       section's DAC-scaled bias. The ring gain with VCTL at its floor is
       0.66.
     - ``section`` bench, row ``section_floor_gain`` (ring gain at the
       -45 degree point with VCTL at its floor at most 0.9);
       ``ring_floor`` bench, row ``ring_floor_decay``.
   * - R3
     - A negative conductance above Gm at start-up lets the -135 degree
       mode grow and can latch the sections, and the integrator winds up.
     - risks function, phase spacing, settle
     - The -gm tail is a DAC-scaled unit steered by VCTL against VCM, so
       the ring gain at the ceiling is 1.32 and the -135 degree mode's is
       0.83. VCTL is preset at enable and clamped.
     - ``section`` bench, row ``section_mode_135`` (ring gain of the
       -135 degree mode at the ceiling below 1); ``ring_ceiling`` bench,
       row ``ring_ceiling_order`` (outputs in order with VCTL at its
       ceiling from enable).
   * - R4
     - The ideal formula reads 13 to 27% high, so a mid code centred on it
       leaves 100 kHz out of reach at ss and hot.
     - risks f_mid, trim, code_transfer
     - Mid code centred near 122 kHz at tt from the loaded section's
       -45 degree point.
     - ``f_mid`` row on the ring bench; ``section`` bench prints
       ``f45_khz``. Codes 0 and 127 at ss hot and ff cold are not run yet.
   * - R5
     - The count's clock-domain crossing read stale counts from a dead or
       slow ring.
     - risks trim, logic_bench
     - Gray counter in the slicer domain, sampled in the CLK32K domain.
     - Not built yet: the trim logic and its bench come later and are on
       the pending list.
   * - R6
     - Phase timed at zero crossings reads pair offsets as phase error.
     - risks phase spacing
     - Phase of each output's fundamental by a DFT over whole settled
       cycles.
     - ``tests/test_ringmeas.py``: two sines 45 degrees apart with
       +/-10 mV offsets read 45.0 +/- 0.1 degrees, swapped they read -45.
   * - R7
     - A model on the ideal formula misses the transistors by far more
       than 3%.
     - blocks model_agreement, code_transfer
     - The model takes each code's frequency from the loaded section.
     - Not built yet: the model is on the pending list.
   * - R8
     - The cross-coupled pair in weak inversion adds about 1% third
       harmonic per section.
     - risks THD
     - Cross-coupled and loss pairs run in strong inversion with long L.
     - ``thd`` row on the ring bench; ``section_thd`` bench prints one
       section's distortion with VCTL at its ceiling and its floor.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A detector whose squaring cells sit on a large pedestal reads any
       common-mode or offset error between ring and replica as amplitude.
       We met it: in a fixed-seed mismatch sample the ring's common mode
       sat 21 mV low, the first detector read that as too much amplitude,
       and the loop stopped the ring.
     - blocks amplitude, function
     - Each output first drives a PMOS pair with fixed, degenerated tails
       into resistor loads, so the squaring cells see only the differential
       signal, and the replica gets identical pairs. The balance now moves
       0.15% for 20 mV of common-mode error, against about 98% for the first
       detector (development run of the ``peakdet`` bench). Each
       pair has one long stacked tail, which took the detector's mismatch
       spread from about 7 to about 4 mV sigma (development runs of the
       ``peakdet`` bench with fixed-seed samples, schematic, tt).
     - ``peakdet`` bench, row ``detector_cm``; row ``amplitude_mismatch``
       holds every output to 80 to 120 mV in ten fixed-seed samples at each
       corner.
   * - 2
     - THD is judged only at mid code, but a fast part trimmed down to
       100 kHz runs its pairs at lower Vov and distorts more.
     - risks THD after trim
     - Not built yet: the ring at the code found by the model comes with
       the model, and will print THD there too.
     - Pending list.
   * - 3
     - Dropping EN during a search can leave DONE with a false code.
     - risks trim
     - Not built yet: the trim logic must abort on EN or TRIM low and
       clear DONE, and start whenever both are high.
     - Pending list, with both sequences for the logic bench.
