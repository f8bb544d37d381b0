Design review
=============

The plan was reviewed before design work by reading it against the kit's
model files, and a second reading of the plan and the specification added
three cases. A review of the first landed circuit, run at eight corners,
added cases A to H, and a review of the built specification with mismatch
samples at the crossings added cases I to K. Each finding below has the failing case as it was shown,
its severity, what we changed, and the bench or run that covers it now.
Figures in the plan review tables come from ``signoff run
signoff/dunring.toml`` on commit 85b1a83, at tt on the schematic, unless a
line says otherwise. Figures in the last table name their own runs.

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
     - Designed loss pair in strong inversion. Its tail became a true unit
       of the section's DAC-scaled bias only with case E below.
     - ``section`` bench, row ``section_floor_gain`` (ring gain at the
       -45 degree point with VCTL at its floor at most 0.9, at codes 0, 64
       and 127, at tt, ss and ff); ``ring_floor`` bench, row
       ``ring_floor_decay`` at tt, ss and ff.
   * - R3
     - A negative conductance above Gm at start-up lets the -135 degree
       mode grow and can latch the sections, and the integrator winds up.
     - risks function, phase spacing, settle
     - The -gm tail is a DAC-scaled unit steered by VCTL against VCM.
       VCTL is preset at enable and clamped (cases G and H).
     - ``section`` bench, row ``section_mode_135`` (ring gain of the
       -135 degree mode at the ceiling below 1, at codes 0, 64 and 127);
       ``ring_ceiling`` bench, row ``ring_ceiling_order`` (outputs in order
       with VCTL at its ceiling from enable). Both at tt, ss and ff.
   * - R4
     - The ideal formula reads 13 to 27% high, so a mid code centred on it
       leaves 100 kHz out of reach at ss and hot.
     - risks f_mid, trim, code_transfer
     - Mid code centred near 120 kHz at tt from the loaded section's
       -45 degree point.
     - ``f_mid`` row on the ring bench; row ``f45`` of the drawn section
       (``signoff/vdba.toml``). Codes 0 and 127 at ss hot and ff cold are
       recorded in ``doc/crossings.rst``.
   * - R5
     - The count's clock-domain crossing read stale counts from a dead or
       slow ring.
     - risks trim, logic_bench
     - Free-running 11-bit Gray counter in the slicer domain, cleared by
       RST_N through its own reset synchroniser, and sampled by two-flop
       synchronisers in the CLK32K domain at each window's start and end.
       The count is the modulo difference, so a dead ring reads 0. The
       search waits 16 reference cycles, and code + 1 saturates at 127.
     - ``logic`` bench, row ``logic_bench``: model rings at 0, 30, 100, 150
       and 300 kHz, rings stopping mid-window at 30, 100 and 300 kHz, seeded
       clock phase, and RST_N, EN and TRIM dropped mid-search. Every window
       count must lie within one of the slicer edges counted by the
       testbench, and a dead ring must read 0. Row ``logic_reset`` for
       unknown outputs after reset.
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
     - The model takes each code's bias from the DAC's own run and each
       bias point's frequency from the loaded section's -45 degree point,
       at the VCTL where the section gain is one, so the settled negative
       conductance is in it.
     - ``model`` bench, rows ``model_agreement`` (model against the ring on
       transistors at mid code and at the code found) and
       ``code_transfer``, at tt, ss and ff.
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
     - The model bench runs the ring on transistors at the code that the
       trim search found on the model and prints the THD of each output
       there.
     - ``model`` bench, own row ``thd_trimmed`` (at most 2% at tt, ss and
       ff).
   * - 3
     - Dropping EN during a search can leave DONE with a false code.
     - risks trim
     - EN, TRIM and RST_N hold the search in reset through a reset
       synchroniser. A drop of any length clears DONE at once and puts
       CODE_IN on CODE, and a new search starts from scratch when EN and
       TRIM are both high again.
     - ``logic`` bench, row ``logic_bench``: EN dropped mid-search with
       TRIM high and after DONE, TRIM dropped after DONE and mid-search,
       EN and TRIM each dropped for less than a reference cycle. DONE must
       fall at once, CODE must follow CODE_IN while held off, and the next
       search must take the full 1070 to 1078 cycles.

Review of the first landing
---------------------------

The first landed circuit (commit 90b9be3) was run at eight corners and its
netlists were read again. Figures for the fixes come from ``make crossings``
on commit cab0dd2 (recorded in ``doc/crossings.rst``), from the sign-off run
named in the README, or from the development run a line names. All are
schematic, except the section's own rows, which simulate the extracted
section.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A
     - Amplitude 78.6 mV at ss with R and C low (1.62 V, -40 C) and
       122.0 mV at ff with R and C high (1.98 V, 85 C). The detector added
       about 6% to the setpoint's own spread and had about 4% sigma of
       mismatch.
     - blocks amplitude
     - The replica pairs are driven at A cos 22.5 and A sin 22.5 degrees,
       the ring's outputs at one instant, so the squarer's departure from
       square law cancels. Larger pairs, halved loads and wide setpoint
       resistor units. The balance is 99.8 to 100.6 mV over every corner
       and crossing and 40 to 220 kHz, and the crossings give 80.5 and
       119.8 mV. The mismatch spread is 1.8% sigma at tt, against a 1.5%
       target (development run of the ``peakdet`` bench with ten samples).
     - Row ``detector_balance`` (99 to 101 mV at 40, 120 and 220 kHz) and
       ``amplitude_mismatch`` at tt, ss and ff; the ring at ``ss_low_rc``
       and ``ff_high_rc`` in ``make crossings``.
   * - B
     - One ss mismatch sample reached 1.98% THD and another 229 us of
       settling. Neither row took samples.
     - risks THD, settle
     - The THD came from detector pair offsets, which left a ripple at the
       ring frequency on VDET that the proportional path passed to VCTL
       (second harmonic). Larger pairs, 4.4 pF on VDET and VREP and
       0.25 pF across Rz remove it. The slow settle came from a sample whose
       ceiling ring gain was near 1.13, mended with case E, and from VCTL
       winding past full steering, mended with case H.
     - Rows ``thd_mismatch`` and ``settle_mismatch`` on the same ten
       samples as ``phase_spacing``, at tt, ss and ff.
   * - C
     - THD 2.13% at code 127, ff, 1.98 V, -40 C (221.8 kHz).
     - risks THD at high codes
     - Third harmonic from the follower's current swing: at 222 kHz the pin
       and the next section draw about 0.45 uA peak from a 2 uA follower in
       weak inversion. The code-scaled follower sinks of case F bring it to
       0.76% (development run of the ring at ``ff_cold``, code 127). Code 0
       at ss still gives 2.56% (see crossings).
     - Ring at ``ff_cold`` and ``ss_hot``, codes 0 and 127, in
       ``make crossings``. THD at the trimmed code comes with the model.
   * - D
     - The project's own review rows ran only at tt.
     - risks every review row
     - The corner limit is dropped from every own row. The section rows
       also run at codes 0, 64 and 127.
     - Every own row in ``signoff/dunring.toml``, at tt, ss and ff.
   * - E
     - The loss tail (w=0.6 l=4) carried 2.18 ISEC units at code 0 and
       0.93 at code 127 at ss, so at ss and code 32 the ceiling ring gain
       was 0.969 and no code reached 100 kHz.
     - blocks trim and code_transfer at ss
     - The loss tail is a w=4 l=8 unit of the section's bias. The ceiling
       at ss and code 32 is 1.21 (development run of the ``section``
       bench).
     - Rows ``section_floor_gain`` (at most 0.9), ``section_ceiling_gain``
       (at least 1.1) and ``section_mode_135`` (below 1) at codes 0, 64 and
       127, at tt, ss and ff.
   * - F
     - The floor ring gain was 1.010 at ff and code 127, and the whole core
       at ff, 85 C and code 127 ran away to 295 mV.
     - blocks function at high codes
     - The follower's lag adds gain in proportion to Gm over its own gm.
       Three follower sink units a side stay fixed and five follow the
       code.
     - The rows of case E; the ring at ``ff_cold``, code 127, in
       ``make crossings``.
   * - G
     - The preset charged the 20 pF capacitor from VSETP and pulled VCM to
       0.64 V. The proportional step threw VCTL past full steering.
     - risks settle
     - The capacitor's far plate is parked on VPRE, a buffered level of its
       own that draws current only while PRE is high. VCM stays within
       15 mV of its settled value at PRE fall. The proportional step
       remains, bounded by the new upper clamp.
     - ``preset`` bench, rows ``preset_vctl``, ``preset_release`` and
       ``preset_vcm``.
   * - H
     - The upper VCTL clamp followed the lvt threshold, from 0.53 V at ff
       to 0.96 V at ss, and at ff its leakage cut the OTA's DC gain to
       36.9 dB.
     - risks amplitude range at ff, wind-up at ss
     - The clamp sits two diode drops below a copy of the fully steered
       -gm pair, so it follows the steering range. At ff the OTA's DC gain
       is 54.4 dB.
     - ``ota`` bench, rows ``ota_dc_gain``, ``clamp_reach`` and
       ``clamp_windup``; ``ota_preset`` bench, row ``ota_preset_pm``
       (the OTA as preset follower).
   * - New
     - After enable the ring's common mode oscillated near 270 kHz with
       about 0.35 V of swing for 60 to 200 us, at tt and ff, in the first
       landed section too. One section's CMFB margin did not show it.
     - risks settle, ring_floor_decay
     - 0.13 pF MIM capacitors from each z node to the CMFB sink gates. The
       common-mode ring gain is about 0.25 in place of 0.8.
     - Row ``cm_ring_gain`` and ``ring_floor_decay`` at tt, ss and ff.

Review of the built specification
---------------------------------

The specification, built and signed off at tt, ss and ff on commit
990719d, was run again at the crossings with mismatch samples and its
netlists were read again. Figures for the fixes come from the sign-off run
named in the README (``signoff run`` on a clean clone of commit 90b09bc), from ``doc/crossings.rst`` or from the development run
that a line names. The section is simulated from its extracted layout and
every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - I
     - With ten mismatch samples the amplitude reached 74.6 mV at ss with
       R and C low, 121.2 mV at ss, 85 C with R and C high, and 80.5 mV at
       ff in CI. IREF times R_set moves about 18% at those crossings, and
       the detector, OTA offset and ring offsets added about 3.3% sigma.
     - risks amplitude
     - Degenerated detector tails, a squarer of W/L near 1 and 27 um2
       devices, and a larger OTA input pair and mirror. With ten samples
       the amplitude is 95.6 to 104.3 mV at tt, 104.1 to 111.8 mV at ss and
       81.9 to 94.7 mV at ff, so the 85 mV aim is missed at ff and listed in
       ``signoff/pending``. A bias generator's IREF, a voltage over a res_high_po, cancels
       R_set (bench option ``tracking=1``).
     - Rows ``amplitude_mismatch`` (85 to 115 mV, ten samples) and
       ``amplitude_tracking`` (90 to 110 mV) at tt, ss and ff;
       ``make crossings-mismatch`` at four crossings with both IREF uses,
       recorded in ``doc/crossings.rst``.
   * - J
     - THD rose as the code fell, to 5.9% at ss and code 0, while one
       section alone gave under 0.8%. The ring ran 7% below the section
       bench's -45 degree point.
     - risks THD at the trimmed code
     - The folded cascode stood on 1.5 units of current while the pairs
       swung 1.7 units into each folding node, so it turned off and z
       clipped. A third top-load unit and a seventh folding sink a side.
       THD at mid code is 0.73, 1.00 and 0.60% at tt, ss and ff, 1.21% at
       worst with mismatch, and 1.50% at ss and code 0. At the code that
       the trim finds it is 1.10% at ss, so the 1% aim is missed there and
       listed in ``signoff/pending``.
     - Bench ``section_loaded``, row ``section_loaded_f`` (the loaded
       section's -45 degree point within 2% of the ring's frequency at
       codes 0, 64 and 127 at ss) and stretch row ``section_loaded_hd3``;
       rows ``thd_mismatch`` (1.5%) and ``thd_trimmed`` (1%); the code
       sweeps in ``doc/crossings.rst``.
   * - K
     - The datasheet gave the output common mode as 0.40 V, while it runs
       from 0.31 to 0.45 V over the crossings.
     - documents
     - The ring bench prints the mean of the eight pins (``out_cm_mv``),
       and the datasheet gives the range from runs.
     - ``ring`` bench at every corner and crossing.

Review of the margins work
--------------------------

The margins work was run again at the crossings and code extremes, and its
netlists were read again. Case O4 belongs to the amplitude accuracy work
and stays open in ``signoff/pending`` under ``amplitude_mismatch``. The
figures for the fixes below come from ``signoff run signoff/dunring.toml``
in ``.ci/run`` on a clean clone of commit 296a332 (tt, ss and ff) and from
the crossing runs recorded in ``doc/crossings.rst``, except for O5, whose
figures come from the development runs named in ``doc/failures.rst``
(Signal pairs). The section is simulated from its extracted layout and
every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - At ss, 85 C with R and C high and mid code, the ring run crawled at a
       0.26 ns step from 1 us, when CODE6 switched with EN still low, and
       took 18.5 minutes. The DAC's bit lines and the bias lines into the
       blocks' diodes were held only by leakage.
     - blocks function at the crossing
     - Every bit line pulled to VSS and every bias line to VDD while EN is
       low, in the DAC. The integrator's plates and VCTL are pulled to VSS
       and every section's z+ is tied to its z-. The same run finishes in
       about 6 minutes with 95.29 kHz, 116.25 mV and 0.55% THD, and on
       commit aa3d9a4 every mismatch sample at that crossing finishes.
     - Ring runs at every crossing at codes 0, 64 and 127 (rows
       ``crossing_function``, ``crossing_settle`` and ``crossing_overshoot``
       in ``crossings/crossings.toml``); ``make crossings-mismatch``;
       EN-low supply current printed at tt, ss and ff (row
       ``idd_en_low``, bench ``enlow``). Two samples at ``ff_cold`` stopped
       at the initial operating point until the z nodes were pulled to VSS
       while EN is low (commit c0dc3ff), and every sample there then ran.
   * - O2
     - At ss, 85 C, R and C high and code 0, the ring grew from its own
       power-up imbalance during PRE, the kick landed against it, and VCTL
       sat on its clamp for 330 us while the integrator charged on, so the
       amplitude overshot to 140 mV and settled in 361 us.
     - blocks settle at the crossing
     - The ring is held at zero until PRE ends and then kicked into its
       -45 degree mode from z1+, z2+ and z4-. While the upper clamp has the
       OTA's output, a switch ties PIN to VREP, so the integrator holds. PRE
       is timed from the OTA's bias, the preset sits at VCM - 30 mV, and the
       integrator's input resistor is 3.6 MOhm for a faster start. The case
       settles in 199.85 us on commit aa3d9a4, and read 203 us with the
       truncation tolerance that the logic's bridges had set (176 us with
       the shorter PRE that let ff, 85 C and 1.62 V overshoot), so it meets
       200 us with no margin.
     - Row ``crossing_settle`` and ``crossing_overshoot`` at ``ss_hot``,
       code 0; rows ``start_overshoot`` (codes 0 and 127) and ``settle`` at
       tt, ss and ff.
   * - O3
     - EN high at 10 us, low at 400 us and high again at 420 us peaked at
       174.1 mV at ff, and settled 228 us after the second rise.
     - risks the standby mode
     - The integrator and VCTL are reset and the ring tied while EN is low,
       so every wake repeats the cold start. The restart bench peaks at
       99.5, 105.7 and 98.0 mV over both starts and settles 98, 141 and
       44 us after the second rise at tt, ss and ff. With the z pull-downs
       and the new signal pairs (CI run of e0e6e96) it peaks at 104.9,
       117.3 and 102.6 mV, in the cycles after EN falls, and settles 84,
       128 and 45 us after the second rise.
     - Bench ``restart`` (EN low for 20 us once the ring has settled), rows
       ``restart_overshoot`` (120 mV) and ``restart_settle`` (200 us) at
       tt, ss and ff.
   * - O4
     - The detector chain takes about 2.4% sigma of amplitude, so ten
       samples at ff reach 83.5 mV against 85 mV.
     - risks ``amplitude_mismatch``
     - None landed. Exchanging the detector's halves at 16.384 kHz with the
       OTA's pair and mirror traded in step brought the chain to 1.29%
       sigma at ff, but slowed the start past 200 us in two samples at ss
       and left spurs of -38 to -44 dBc with mismatch (``doc/failures.rst``,
       Amplitude accuracy). The row reads 84.3 mV at ff in the CI run of
       e0e6e96 and stays in ``signoff/pending``.
     - Row ``amplitude_mismatch`` at tt, ss and ff, ten samples.
   * - O5
     - THD at the code that the trim found was 1.10% at ss, and at ss it
       fell with code (1.48% at code 0, 1.14% at 32, 1.00% at 64). The
       section's lvt signal pairs (W/L 0.6, four tail units) ran near weak
       inversion at -40 C and saw about 77 mV of differential swing.
     - risks ``thd_trimmed``
     - Pairs of W/L 0.3 (w=3 l=10) on six tail units each. The extra
       current leaves each folding node through two l=16 sinks on NFS, so
       the CMFB keeps its loop gain. Gm stays within 3% of the old pairs'
       at tt, ss and ff, and one pair's third harmonic at ss and code 32
       falls from 0.35 to 0.15%. At ss the ring gives 0.85, 0.77 and 0.69%
       at codes 32, 48 and 64, and 0.62 and 0.57% at mid code at tt and ff.
       At the code that the trim finds on the model THD is 0.69, 0.82 and
       0.62% at tt, ss and ff (``model`` bench, and the same in the CI run
       of 5de604f). The supply at tt and mid code is 62.3 uA.
     - Rows ``thd_trimmed`` and ``thd`` at tt, ss and ff; the ring bench at
       ss and codes 32 and 48.
   * - O6
     - The OTA preset bench drove VREP and VDET from ideal sources with
       80 fF on VCTL. Loaded as in the circuit, the margin at ff was 51.9
       degrees, because VREP's own pole near 45 kHz lies below the
       crossing.
     - risks ota_preset_pm
     - The bench now takes VREP and VDET from the detector at balance and
       loads VCTL with the ring's four sections. 200 kOhm at the preset
       capacitor's far plate (XRVF) gives 67.7, 83.2 and 58.3 degrees at
       tt, ss and ff, and at least 58.3 degrees at the crossings.
     - Row ``ota_preset_pm`` at tt, ss and ff on the loaded bench; the same
       bench at the five crossings.
   * - O7
     - From enable at the code ends, the envelope peaked at 209.6 mV at ff,
       -40 C and code 127, and settled in 268 us at ss, -40 C with R and C
       low and code 0, and in 589 us at ss, 85 C and code 0.
     - risks settle
     - As for O2. At ff and code 127 the preset had not settled when PRE
       fell 17 us after EN, so PRE now lasts until VREP has settled, and the
       preset sits lower. ``start_overshoot`` is 112.3 mV at ff and at most
       106.5 mV at tt and ss, and 118.6 mV at ff and code 127 with the new
       signal pairs (CI run of e0e6e96). On commit aa3d9a4 every crossing and code
       settles within 199.85 us (ss, 85 C, code 0) with its envelope at
       most 117.8 mV.
     - Rows ``start_overshoot`` at tt, ss and ff; ``crossing_settle`` and
       ``crossing_overshoot`` at every crossing and code.

Later findings
--------------

Cases found after the margins work, each with the run that covers it now.
The figures of P2 come from the runs named in Design failures, section
Amplitude loop margin.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A short RST_N pulse with EN and TRIM low left CODE and DONE unknown
       in Icarus.
     - risks ``logic_reset``
     - The reference domain's reset also clears the search.
     - Reset test, second copy (``logic_reset``).
   * - P2
     - Loop margin 21.3 degrees on transistors at ss, 1.98 V; model read
       50.3.
     - blocks ``amp_loop_pm``
     - Temperature-rising squarer tail, Rz 4 MOhm with 8 pF, faster OTA,
       1.5 pF loads; model fitted at balance.
     - Bench ``loop``.
