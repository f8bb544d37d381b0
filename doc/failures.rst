Design failures
===============

Each entry is a failure met while building the first cut or while closing
the corners and drawing the section, with its cause and the fix that is in
the design now. All were seen in ngspice on the schematic
at tt unless the entry names another corner. Unless an entry names a project
bench, its figures come from development decks run with ``signoff sim`` on the
block alone, which are not kept in the project.

Ring section
------------

Common mode settled at 0.27 V
   The kit's binned models put width-scaled mirrors 20 to 40% off their drawn
   ratio, and the CMFB needed a large input offset to absorb the current
   error at z. Every ratio in the section is now made of repeated unit
   devices, the top loads and CMFB tails come from ISEC, and the steered-off
   -gm current is drawn from z, so the common mode sits within a few mV.

Ring gain 1.70 with the negative conductance at its ceiling
   A single w=0.42 l=20 cross-coupled device per side was far too strong,
   because 0.15 Gm of negative conductance multiplies the ring gain by about
   1.8. Each side is now a series stack (l=20 and l=10), which gives 1.45 at
   tt with the floor at 0.70.

Common mode rang around the ring
   Folding sinks of l=16 put a second pole on the CMFB's diode node. The
   one-section CMFB bench still showed 50 degrees, but one section's
   common-mode transfer peaked at 1.2, so the four-section loop had a gain
   of 1.9 and the common mode swung by 150 mV in the ring. The sinks are back
   at l=8 with a three-unit CMFB diode, and ``cmfb`` prints
   ``cm_ring_gain``, the fourth power of that peak.

The -135 degree mode grew
   Signal pairs of w=12 l=20 loaded the w nodes and added follower lag, so
   the -135 degree mode's ring gain reached 1.29 at the floor. The pairs were
   cut to w=4.5 l=7.5, and are now w=3 l=10 (see Signal pairs).

CMFB offset of 2.9 mV
   The CMFB's sensing pairs drained to VSS while the reference side drained
   into a diode, so the two sides sat at different drain voltages. The
   sensing side now has its own matching diode.

Amplitude loop
--------------

Ring stopped in a mismatch sample
   In fixed-seed sample 5 at tt the ring's w common mode sat 21 mV below
   VCM. The first detector compared its squaring cells on the ring's nodes
   with replica cells on VCM, read about 4.9 mV of amplitude per mV of
   common-mode error, and reported too much amplitude with the ring at
   rest, so the integrator pulled VCTL to its floor and the ring died.
   The detector now rejects the ring's common mode (see ``peakdet``).

Amplitude spread with mismatch at ff
   With the detector's pairs on lvt PMOS of about 8 um2 and separate tails
   on each side, ten fixed-seed samples at ff gave 65.1 to 99.4 mV against
   80 to 120 mV (``signoff run`` on commit 46acdda). The setpoint IREF x
   R_set is about 7% low at ff by design, so the detector's own mismatch
   must stay small. Tail mismatch across the degeneration resistor was the
   main error. Each pair now has one tail of two long pfet_01v8 devices in
   series with its degeneration split on either side, larger lvt input
   devices (32 um2) and a pfet_01v8 squarer. The same ten samples give 81.1
   to 105.4 mV at ff, 92.7 to 108.7 at tt and 97.7 to 110.7 at ss
   (``signoff sim signoff/dunring.toml ring``, schematic). The margin at ff
   is thin, about 1 mV.

Kick lost on an unbiased ring
   PRE was 3 us long, but the ring's bias and common mode take 15 to 20 us
   to settle after EN, so the kick landed on a ring that could not carry it
   and the PI preset was released while the detector outputs were still
   far from their working levels. PRE was lengthened to let the bias settle
   first.

Detector tails set the mismatch spread
   With a tail on each side of a pair and the degeneration resistor between
   the sources, tail mismatch became input offset directly. Each pair now has
   one tail of two long devices in series, with the degeneration split on
   either side. pfet_01v8 input pairs were tried for their lower mismatch but
   left the tail 82 mV at ss, so the inputs stay lvt at 32 um2.

Detector balance read high at the ring frequency
   The nodes between the pairs and the squarer have a pole near the ring
   frequency, so the balance read 2.3% higher at 120 kHz than at 30 kHz.
   Lower loads at more tail current bring it to 101 mV at 122 kHz.

OTA systematic offset of -0.5 mV
   Tail, diode and load PMOS had unequal widths and short L, so channel
   length modulation gave a 6% ratio error. All three are now identical
   w=4 l=8 devices with an l=8 mirror, which gives -82 uV.

OTA phase margin of 30 degrees
   With a 1 uA tail the mirror-node pole (about 800 fF of gates) fell near
   the unity-gain frequency. A 2 pF Miller capacitor with a 200 kOhm
   nulling resistor gives 73 degrees.

Preset follower ringing
   With the 20 pF integrating capacitor on the OTA output to a stiff VSETP,
   the second pole fell below the unity-gain frequency. A 50 kOhm
   res_high_po in series with the preset switch fixed it.

Upper VCTL clamp inside the working range
   With its gate on VSS the PMOS clamp reached 1 uA at 0.62 V. Its gate was
   then put on VCM with its well on VCTL, which moved the clamp to 0.73 V at
   tt but left it on the lvt threshold over the corners. It now follows a
   copy of the steering pair (see "Upper clamp followed the lvt threshold").

Amplitude loop rang at ss
   The model bench's first runs put the amplitude loop's phase margin at
   17 degrees at ss, 40 at tt and 61 at ff, with crossovers of 32, 21 and
   11 kHz. The ring bench's record at ss showed the same thing on
   transistors: after the start-up overshoot the envelope rang at about
   35 kHz and lost only half of each swing per cycle. The detector's gain
   rises by 3.5 times from ff to ss, and the crossover at ss sat on the
   detector's own output pole. The loop's fast path is not the PI network's
   resistor: the shared-tail squarer moves VREP against VDET, and the OTA
   follows VREP at its positive input, so the detector's swing reaches VCTL
   directly. Five times the input resistor, or half the zero resistor,
   moved the margin at ss by only a few degrees and slowed the integrator,
   which let the start-up overshoot reach 225 mV at ff. A low-pass on VREP
   took away that fast path and left under 10 degrees. A 4.5 MOhm shunt
   between VDET and VREP lowers the differential gain by 0.6, and output
   capacitors of 2.2 pF in place of 4.4 pF lift the pole, which gives 66,
   52 and 72 degrees on the model at tt, ss and ff. The ring then settles
   at ss with no visible ringing (development runs of the controller deck
   of the model bench, and the ring bench at tt, ss and ff).

Bias, slicer and kick
---------------------

Slow DAC enable
   The PMOS unit array's gate line (about 14 pF) was slewed by 0.25 uA, so
   ISEC took 50 us to settle after EN. A start-up helper that sensed and
   pulled the line overshot and oscillated at ss, so it was removed and the
   units were shrunk to w=0.5 l=4, which settles in 6.7 us.

DAC unit current 20% low
   A w=1 l=8 copy of the w=4 l=8 reference gave 0.197 uA in place of
   0.25 uA because of the narrow-width effect. The copy is w=1.2.

Slicer without hysteresis
   The gain stage first sensed one load diode, which carries an analog share
   of the tail current, so it tripped near zero and late. Both diode
   currents are now compared through a mirror.

Kick and slicer leakage at ff
   Minimum-length logic in the kick leaked about 80 nA at ff and 85 C, and
   the slicer's minimum-length output inverter 57 nA. Both use l=0.5 now,
   which brings the kick to 38 pA.

Kick delay node crept after the trip
   With the slower ramp for the longer PRE, DLY crept towards VDD and the
   trip inverter drew current for tens of us. A feedback device now snaps
   DLY to VDD once the inverter has tripped.

Slicer output undefined without bias
   With EN low, ISLC carries no current and the slicer's gain node floated,
   so the output buffer could draw current. An always-off lvt pull-down was
   too weak against the mirrors' own leakage. A copy of the bias now holds a
   clamp off while bias is present, and a weak pull-up turns it on when the
   bias is gone.

NaN operating point at ss and -40 C
   The kit model returns NaN for nfet_01v8 w=0.42 l=20 at ss. The kick uses
   w=0.5 l=20.

Corners, crossings and mismatch
-------------------------------

Figures in this part come from development runs of the named bench with
``signoff sim`` on the schematic, on the commits before the merge of this
work, unless the entry names another run.

Loss tail was not a unit of the section's bias
   XMTL (w=0.6 l=4) carried 2.18 ISEC units at code 0 and 0.93 at code 127
   at ss, because its narrow-width bin runs strong and cold. The loss
   outran Gm at low codes, and the ceiling ring gain at ss and code 32 was
   0.969. XMTL is now a w=4 l=8 unit, and that gain is 1.21.

Ring gain above 1 with the negative conductance off at high codes
   The follower's lag adds gain in proportion to Gm over the follower's own
   gm, and the follower sinks took a fixed 2 uA. At ff and code 127 the
   floor ring gain was 1.010. Fully code-scaled sinks starved the follower
   at code 0 and put the -135 degree mode at 0.996 at ff, so three sink
   units a side stay fixed and five follow the code.

THD at code 127 came from the follower
   At 222 kHz the pin and the next section draw about 0.45 uA peak from the
   follower, which ran in weak inversion at 2 uA, and the current swing
   gave third harmonic. The ring at ff, -40 C and code 127 gave 2.14% with
   the old section, 2.14% with only the loss tail changed and 0.73% with
   only the follower split, so the split follower sinks mend it.

Common mode oscillated after enable
   After EN the ring's common mode swung about 0.35 V near 270 kHz for 60
   to 200 us at tt and ff, and VCM moved 120 mV with it. One section's CMFB
   margin was sound, but the common-mode ring gain of 0.74 to 0.80 (row
   ``cm_ring_gain``) left the four-section loop little damping. At ff the burst outlasted the ``ring_floor``
   window (decay ratio 11.8). 0.13 pF MIM capacitors from each z node to
   the CMFB sink gates take the common-mode ring gain to about 0.25, and the
   common mode settles by 40 us.

Detector balance moved 6% over the corners
   The replica pairs compared a DC input of A/sqrt 2 with the ring's sines,
   so the squarer's higher-order terms did not cancel between them. The
   replicas are now driven at A cos 22.5 and A sin 22.5 degrees, the
   ring's outputs at one instant, from a four-tap setpoint string. The
   balance stays within 99.8 to 100.6 mV over every corner, crossing and
   40 to 220 kHz (``make crossings``).

Detector read 2.7% high at 220 kHz
   0.94% of it was the bench's own 20 kOhm and 5 pF source, which lowers
   the amplitude at the pins, and the rest a pole of the pair loads. The
   bench now interpolates on the amplitude at the pins, and the loads were
   halved.

Setpoint resistor spread larger than expected
   At w=0.35 res_high_po moves -18.9% and +20.5% at the two
   passives-against-transistors crossings, where the plan expected about
   15.5%. The setpoint string uses wide units, which move -17.4% and
   +18.0%, and its centre sits at 100.3 mV.

THD near 2% in one ss mismatch sample
   Detector pair offsets left a ripple at the ring frequency on VDET, and
   the proportional path passed it to VCTL, which swung 80 mV and gave 1.6%
   of second harmonic. Four times larger detector pairs, 4.4 pF on VDET and
   VREP, and 0.25 pF across Rz remove it. The worst ss sample in the ring
   bench is now 1.53% (sign-off run named in the README).

Settle of 231 us in one ss mismatch sample
   That sample's ceiling ring gain was about 1.13, so the ring grew
   slowly, and VCTL wound 0.51 V past full steering. The loss-tail unit
   raised the ceiling and the new upper clamp bounds VCTL.

Preset without a proportional step
   We tried parking VCTL on the preset level and letting the OTA drive the
   capacitor's far plate, so the capacitor would hold the level less the
   proportional term. VCTL still stepped 184 to 275 mV within 5 us of PRE
   falling, and returning the Miller capacitor through VCTL cut the preset
   loop's margin to 17 degrees. The follower preset stays, and the step is
   bounded by the upper clamp.

Preset level moved while the capacitor charged
   VPRE, taken from a 224 kOhm string, moved 0.1 to 0.2 V under the
   capacitor's charging current. A matched nfet follower now buffers it.

VCM 20 mV low when PRE fell
   The larger replica gates and the sections' start-up kicked the string.
   8 pF on VCM brings the error to 5 mV at tt.

Pole of the OTA input gates in the preset loop
   The 128 um2 OTA input pair put a pole on PIN near 95 kHz and left 50 to
   55 degrees of margin as a follower. 0.25 pF across Rz gives 61 to 80
   degrees, with the unity-feedback margin still at least 56 degrees.

Upper clamp followed the lvt threshold
   The clamp took the OTA's whole 1 uA at 0.53 V at ff and 0.96 V at ss,
   against full steering at VCM + 0.25 V, and its leakage at ff cut the
   OTA's DC gain to 36.9 dB. It now sits two diode drops below a copy of
   the fully steered -gm pair, so it follows the steering range.

OTA has a second operating point
   With its output high and its mirror off, the OTA holds a second state.
   The ``ota`` bench found it at ss and now starts from a ``.nodeset``. In
   the core it would need PIN about 0.2 V above VREP, which no run has
   shown, and it is not guarded by a row.

Third harmonic at low codes from the folded cascode
   At ss, -40 C and code 0 the ring gave 5.93% THD, almost all third
   harmonic, while one section alone stayed under 0.8%. The signal pairs
   and the loss pair swing about 1.7 ISEC units of current into each
   folding node, and the cascode stood on about 1.5 units (two top-load
   units less the half unit that the -gm steering draws from z). It turned
   off for part of every cycle and z clipped. At low codes and -40 C the
   pairs run in weak inversion, where their signal current per unit of
   bias is largest. A third top-load unit and a seventh folding sink a
   side (7:3 to the CMFB diode) leave the cascode 2.5 units, and the ring
   at ss gives 1.50% at code 0 and 1.00% at mid code (``ring`` bench at
   ``--at code=0,64``, extracted sections, commit 36392a2). A fourth unit
   a side took code 0 only to 1.44% on the schematic, and a narrower loss
   pair or a shorter cross-coupled stack raised it to 1.61%, so neither is
   used.

Slower start at ss, 85 C and code 0 after the cascode change
   With the extra cascode current the whole circuit at ``ss_hot`` and
   code 0 settled in 361 us (1.4 ms scratch record) against 203.6 us
   before, and the ring bench's 0.76 ms record ended on the overshoot.
   The ring starts from the sections' imbalance as their bias comes up
   under PRE, not from the kick, which fires 48 us after enable into a
   running ring. The seed at PRE fall dropped from about 25 to 10 mV.
   Raising the ceiling ring gain above its old value did not help. The
   later probes of the start-up work found two causes beside the sequence:
   VCTL sat on its clamp while the integrator charged on, and the kick
   landed against the ring that PRE had started. Both are mended (entries
   under Start-up and EN low).

Phase spacing stretch missed at ss after the cascode change
   Each current unit that lands on z adds its mismatch to the section's
   output offset, and the change adds a top-load unit and a folding sink
   to each side. With ten fixed-seed samples at ss the worst phase spacing
   error rose to 1.035 deg in sample 5, against the 1 deg stretch and
   0.95 deg before, while the 3 deg row holds (``signoff sim
   signoff/dunring.toml ring --corner ss --samples 10`` on commit
   36392a2). THD with mismatch at ss fell to 1.32% in the same run. Not
   mended. In the sign-off run on a clean clone of 90b09bc, whose bench
   draws the samples differently, the worst ss sample reads 0.99 deg.

Layout
------

Devices drawn on top of one another
   The kit's device generator resets the box to the origin, so the first
   build painted every transistor at the same place. Each device size is
   now drawn once in a cell of its own, placed with ``getcell`` and
   flattened into ``vdba``.

Lanes from both sides met in the channel
   With one channel shared by the rows above and below, met2 lanes of
   different nets overlapped, and the script's own check stopped the build.
   Each side now has its own tracks, joined by met4 risers.

MIM capacitance counted twice
   With the generator's full top-plate contact, Magic extracted 87 fF
   between INN and ZP on top of the 2 pF device, which put f45 about 4%
   low (109.6 kHz at ff, ``signoff run signoff/vdba.toml``). The top plate
   is now contacted through a narrow strip.

Too much capacitance on z
   ZP and ZN first ran on adjacent tracks and long z tracks carried 119 fF,
   which took the ceiling ring gain at 85 C, ss and code 127 to 1.096.
   Quiet nets between signal tracks, an empty slot beside each z track and
   z-connected blocks placed one above another bring ZP to 88 fF and that
   gain to 1.110.

Mirror sources tied through the li guard ring
   Sources were first tied to their guard ring in li with one tap an
   array, which would have put mismatch on the mirror sources. Capacitance
   extraction and LVS cannot see it, and it was found by reading the drawn
   cell. Every source now has its own metal lane.

Benches
-------

Flip-flop measure voided a mismatch run
   The ring bench first timed ten flip-flop periods with a .meas, which
   failed when the ring stopped and voided the whole run. The record now
   carries SLICE and ``benches/ringmeas.py`` compares its frequency with the
   ring's (``slice_error_pct``).

Section bench missed the ring's frequency at low codes
   At ss and code 0 the ring runs at 45.96 kHz, while the ``section``
   bench put the -45 degree point at 50.70 kHz, 10.3% higher. That bench is
   an AC analysis with VCTL at 0.4 V and ideal bias currents, and it cannot
   see that the folded cascode runs out of current and clips z for part of
   every cycle at low codes. A transient chain of three sections at the
   ring's own VCTL (0.471 V), with DAC bias and a clean sine at the ring's
   peak amplitude, still read 3.0% high. Levelled on the ring's
   fundamental it read 2.0% high, because with 5% of third harmonic the
   fundamental stands 4.5% above the peak (108.1 against 103.5 mV), and the
   harmonics that the ring carries into each section deepen its clipping.
   The ``section_loaded`` bench now drives the chain with the ring's own
   section input (out4 crossed, harmonics 1 to 5), levelled on the
   fundamental, and reads 46.20 kHz, 0.52% from the ring, with 4.9% of
   third harmonic at the section's output against 5.2% in the ring
   (``section_loaded`` at ss and code 0 on commit f063d42). A fourth section
   as the load's own load moved the figure by 0.02 percentage points.

Kit flip-flop misses clock edges at 50 ns time steps
   In the 1 ms ring transient (maximum step 50 ns) the divide-by-two
   flip-flop on SLICE skipped or doubled a toggle every few cycles, while
   SLICE itself had one clean edge a cycle. The same slicer and flip-flop
   run alone with a 0.5 ns maximum step toggle on every edge, and the
   flip-flop toggles correctly from an ideal clock at 5 ns, so this is the
   simulator stepping over the cell's internal nodes, not the slicer. The
   flip-flop stays on SLICE as its load, and the figure is taken from SLICE.
   Logic clocked by SLICE in a transistor run will need a finer step around
   its edges.

Model bench's rings never started
   The model bench first wrote its ring decks as ``ring.sp`` in their run
   folders. ``cells/dunring_core.sp`` includes ``ring.sp`` by a relative
   path, and ngspice looks in the working folder first, so every deck
   included itself and ngspice stayed in its parser with no output. The
   decks are now called ``deck.sp``.

Ring runs with the logic took 1.7 times as long
   With the trim logic in d_cosim, any XSPICE instance in the deck made
   ngspice resolve every kit gate's edge, and a 1 ms ring run at tt took
   about 300 CPU seconds against 176 s for the core alone. Removing SLICE
   or CLK32K from the logic, slower output bridges or the bench's flip-flop
   each changed the step count by under 3% (200 us development runs). With
   33 ring runs a sign-off run went well past CI's 30 minutes. The ring now
   settles early enough for a 0.76 ms run (next entry), a 100 ns maximum
   step moves no figure by more than 0.1%, and KLU takes about a third off
   each run with the same figures. Device bypass took another 45% off, but
   at ff it let the outputs drift to 94 mV of differential offset while EN
   was still low, which shortened the settle figure at ff from 70 to 12 us.
   It is not used.

   The cause was found later. ngspice lowers the truncation tolerance from
   7 to 1 whenever a deck holds XSPICE devices, and says so in a single
   line of the run log ("Reducing trtol to 1 for xspice 'A' devices"),
   which had gone unread. A 150 us ring run at tt with one idle adc_bridge
   and nothing else of the logic took 2517 steps, 451 of them rejected,
   and 13,981 Newton iterations, against 1694 steps, 42 rejected and 6279
   iterations with no XSPICE device at all. The logic's devices are bridges
   and d_cosim, which keep no analog state, so the configuration sets
   xtrtol=3. Development ring runs at mid code (``signoff sim`` of the ring
   bench, 0.76 ms, on scratch copies of 4fde7ce) gave the figures below. The
   run at tt took 262 s alone at 1, and about 100 s at 3 with two other
   runs beside it.

   ======  ======  ===========  ==========  ==============
   Corner  xtrtol  THD, worst   Settle      Overshoot
   ======  ======  ===========  ==========  ==============
   tt      1       0.731 %      98.1 us     99.45 mV
   tt      3       0.730 %      97.0 us     99.50 mV
   tt      7       0.728 %      102.4 us    99.48 mV
   ss      1       0.995 %      141.4 us    107.15 mV
   ss      3       0.994 %      140.4 us    107.11 mV
   ff      1       0.596 %      44.3 us     96.7 mV
   ff      3       0.595 %      46.5 us     97.3 mV
   ff      7       0.594 %      56.5 us     99.3 mV
   ======  ======  ===========  ==========  ==============

   At 7 the kick's first microseconds were integrated coarsely enough to
   move the ff settle by 12 us, so 7 is not used. Below 1 the run stops at
   0.2 ns with a time step too small. A 200 ns maximum step at trtol 1
   saved only 10 to 15% and raised THD by 0.05 to 0.06 points, so the step
   stays at 100 ns.

Amplitude loop's slow tail
   After the start-up overshoot the amplitude crept down over about 0.6 ms
   at ff (149 mV at 0.12 ms, 92 mV at 0.5 ms, 89 mV at 1 ms), because the
   PI zero sat near 1 kHz. Half the integrating capacitance (10 pF in two
   units) halves that time constant. The margin on the model falls by about
   2 degrees at ss and 7 at ff, and the amplitude in the 0.46 to 0.76 ms
   window reads within 0.4% of its value at 1 ms at every corner. The preset follower then needs 100 kOhm in
   series with the capacitor's far plate to keep its margin above 55
   degrees at ff (development runs of the ``ring``, ``ota_preset`` and
   ``preset`` benches and of the model bench's controller deck).

Trim logic
----------

Power-grid pads against the edge pins
   The first flow run put the power grid's met3 via pads 0.19 um from the
   met3 pins on the die edge, and the flow's KLayout DRC found 8 m3.2
   errors. A 4 um core margin in ``flow/config.mk`` clears them (``flow``
   bench, 0 violations).

The model's trim run never reached DONE
   ``model/trim_run.sv`` held RST_N, EN and TRIM low from time zero. Icarus
   saw no falling edge, so the asynchronous resets never acted, the logic
   stayed unknown and no search ran. The inputs now start high and fall
   after 1 ns. The transistor deck is not affected, because d_cosim hands
   the logic its inputs as changes from x.

Unknown CODE and DONE after a short reset with EN low
   With EN and TRIM low from time zero, a RST_N pulse of 4 us before the
   first reference edge, and EN and TRIM raised inside it, Icarus held CODE
   and DONE at X through the pulse and in all 40 reference cycles after it.
   The search's clear (RST_N and EN and TRIM) was already low when RST_N
   fell, so it had no falling edge, and the search flops were never
   cleared. Gates are not affected, because their clears act on the level.
   The search flops now also take the reference domain's reset, which RST_N
   clears on its own falling edge, and the reset test runs this case as a
   second copy of the logic (``logic`` bench, ``reset_unknown = 0``; 8 with
   the old logic). Taking RST_N itself into the search's clear also removed
   the X, but let the search step once in Icarus while its synchroniser was
   still unknown, one reference cycle early.

Margins
-------

Figures in this part come from ``signoff sim`` development runs on the
schematic of the detector and OTA, with the drawn section extracted in the
ring runs, and ten fixed-seed samples where a spread is given.

Detector tails read as amplitude
   Each pair's tail current sets its load common mode, and the squarer reads
   a common-mode step as amplitude. With plain stacked tails, tail mismatch
   alone spread the balance by 2.1 mV sigma at ff (``peakdet`` bench with
   mismatch left only on the tails). Every tail and the IDET diode now sit
   on a res_high_po source resistor that drops about 0.15 V, and that share
   is 0.3 to 0.5 mV.

OTA offset read as amplitude
   The loop settles where VDET less VREP equals the OTA's offset, and the
   detector gives only 0.74 mV of it per mV of amplitude at ff. The lvt pair
   and the lvt mirror gave 1.5 mV sigma, about evenly split. A pfet_01v8
   pair at VREP's 0.435 V leaves its tail 35 mV at ss, and an nfet_01v8
   mirror under the lvt pair pushes the pair into triode at ff, so both stay
   lvt. A 288 um2 pair and 36 um2 mirror devices give 1.0 mV. A 512 um2 pair
   needed a slower OTA, and the preset follower fell to about 52 degrees at ff.
   The Miller capacitor is now 4.5 pF.

Larger squarer moved the balance at 220 kHz
   Four times the squarer area took the detector's spread at ff from 3.5 to
   2.2 mV, but the squarer's gates put a pole on the pair loads, and the
   balance at 220 kHz read 103.1 mV at tt and 104.6 mV at ss. The pairs now
   run 1.7 times the tail current into loads scaled to match, with lvt
   devices widened in step so their inversion level holds, and the squarer
   has 27 um2 devices.

Composite replica devices
   Building only the replica pairs and the replica half of the squarer from
   two by two stacks of the ring side's unit devices would have quartered
   their area without loading the ring. The balance moved to 107 mV at tt
   and 118 mV at ff, because a stack of two kit devices does not act as one
   device of twice the length. Replica and ring sides keep single devices.

Amplitude spread with mismatch at ff
   The CI run of 53c2fa2 reached 80.5 mV at ff in sample 5 of
   ``amplitude_mismatch``. Three designs were run on the ring bench at ff
   with ten samples. Degenerated detector tails with the larger OTA gave
   83.8 to 92.8 mV (2.8% sigma of the sample means). Adding 1.7 times the
   pair current and a 2.25 times squarer gave 84.4 to 91.4 mV (2.1%). The
   same squarer area at W/L near 1, deeper in weak inversion, with pairs of
   208 um2 and 13 kOhm of degeneration gave 85.0 to 91.2 mV (1.8%), but it
   raised THD (next entry). The design kept has that squarer, the
   degenerated tails and the larger OTA, with the pairs back at 128 um2 and
   40 kOhm a side. It gives 85.4 to 92.6 mV at ff (development run of the
   ``ring`` bench at ff with ten samples on 871baa9 with the kept detector).
   With the 208 um2 pairs the detector alone spread its balance by 2.3 mV
   sigma at ff, mostly from the squarer's own mismatch. The kept detector
   was not measured alone. The aim of about 1% sigma is not reached.

THD rose with the larger detector pairs
   With the 208 um2 detector pairs at 13 kOhm of degeneration on the w
   nodes, THD at mid code rose from 0.68 to 0.81% at ff and from 1.20 to
   1.40% at ss on the section before the cascode change, and from 1.00 to
   1.17% at ss with it. Single changes on that design, each one ring run at ss
   (``ring`` bench, development runs on 871baa9), separate the cause. The
   previous OTA left 1.17%, pairs of 128 um2 gave 1.05%, 40 kOhm of
   degeneration gave 1.07%, and both together gave 1.00%, as without the
   detector change. A lightly degenerated pair nearly switches at 100 mV,
   so its gate charge on w is strongly nonlinear, and the followers pass
   that current on. The pairs are back at 128 um2 and 40 kOhm.

Start-up and EN low
-------------------

Figures in this part come from ``signoff sim`` development runs of the
``ring`` bench on scratch copies of the working tree, one corner and code at
a time, with the sections extracted and every other block on its schematic.
A copy of the deck saved VCTL, PIN, PZ, VDET, VREP and PRE beside the
outputs. The overshoot is ``ringmeas.py``'s highest envelope from enable.

Hot crossing's ring run stalled before enable
   While EN was low, the bit lines of the DAC bits that were off had no path
   to either rail, and the bias lines into the blocks' diodes were held only
   by leakage. At ss, 85 C with R and C high, CODE6 switched at 1 us and the
   time step stuck at 0.26 ns, so the 0.76 ms run took 18.5 minutes and hit
   signoff's limit in the mismatch sweep. Every bit line is now pulled to VSS
   and every bias line to VDD while EN is low. The same run finished in about
   6 minutes with 95.29 kHz, 116.25 mV and 0.55% THD, the figures that a run
   with a shunt conductance on every node had given.

Integrator limiter leaked into PIN
   A pfet from VCTL into PIN, on the upper clamp's gate at a fifth of the
   clamp device, was tried as a feedback limiter. The clamp device runs in
   moderate inversion two diode drops below the steering replica, so at ss,
   85 C and code 0 the limiter carried 8 nA at VCTL = VCM + 73 mV, far
   inside the clamp. VDET settled 36 mV below VREP and the amplitude fell
   from 115.5 to 89.0 mV. It was removed. The integrator is now held by a
   switch from PIN to VREP, which sees only the OTA's offset in normal
   operation.

The ring started from its own bias coming up
   With every line defined while EN is low, the first 15 us after EN swung
   the outputs by 80 to 130 mV differential at ss, 85 C and code 0, so the
   start was set by that imbalance and the kick landed on a ring that was
   already running. Counted from enable, the envelope reached 148 mV. Every
   section's z+ is now tied to its z- until PRE ends, and the ring starts
   from the kick alone.

Kick too small for a held ring
   After the hold, the kick alone gave about 8 mV at ss, 85 C and code 0.
   VCTL sat on the upper clamp for 280 us, PIN drifted 68 mV below VREP, and
   the amplitude overshot to 135 mV with 339 us to settle. The kick's charge
   is now eight times larger (220 fF on the pulse delay and a sink stack of
   two), and PIN is held at VREP while the clamp has the OTA's output, so PIN
   stayed within 1.2 mV of VREP. The start then took 212 us with 126 mV.

Preset not finished at ff
   The stack of long pfets ended PRE 17 us after EN at ff, while VREP was
   still rising, and the integrator was let go 100 to 130 mV from its
   preset. With the reset while EN is low the OTA also had to slew the
   integrator from VSS. At ff and code 127 the start overshot to 205 to
   223 mV. PRE is now timed by a copy of the OTA's bias, and the same run
   gave 141 mV with 1.4 pF. At ff, 85 C and 1.62 V the low supply shortened
   PRE to 16 us again, and code 127 overshot to 155 mV. With 2.2 pF it
   gave 112 mV, while the start at ss, 85 C and code 0 took 203 us instead
   of 176 us, because the ring starts later there (crossing runs with
   ``signoff sim crossings/crossings.toml ring``, listed in
   ``doc/crossings.rst``).

Kick on one node started the wrong mode too
   A kick on z1+ alone puts half its energy into the -135 degree mode, which
   decays within a few cycles. With twice the charge at ss and code 0, that
   transient reached 111 mV on out2 right after the kick, and the start's
   highest envelope read 120.7 mV. The kick now draws from z1+, z2+ and z4-
   in the ratio 1 : 2/3 : 2/3, the -45 degree mode at one instant, and the
   same case read 106 mV. A larger kick in the wanted mode slowed the start
   at ss, 85 C, because the proportional step then raised VCTL less.

Preset follower margin on its real loads
   With VREP and VDET from the detector and the ring on VCTL, the OTA as the
   preset follower had 51.9 degrees at ff (``ota_preset`` bench on the
   ``ota-loaded`` branch), against 55.6 degrees on ideal sources. VREP's own
   pole near 45 kHz lies below the 98 kHz crossing, and the input pair's
   gate couples the tail swing into it. 200 kOhm in place of 100 kOhm at the
   preset capacitor's far plate gives 58.3 degrees at ff (CI run of 296a332)
   and at least 58.3 degrees at the crossings. Raising the OTA's
   compensation resistor gave 58.1 degrees at ff but lifted a
   high-frequency plateau of the unity-feedback loop at ss near 0 dB, so it
   was not used.

No initial operating point at ff and -40 C
   ``make crossings-mismatch`` on commit aa3d9a4 lost two samples at
   ``ff_cold`` (1.98 V, -40 C, R and C low) before the first time point:
   sample 9 with the fixed IREF ended with too many iterations, and sample
   5 with the generator's IREF with a time step too small. The transient's
   initial operating point failed gmin and source stepping and fell back to
   a transient operating point, which the logic's event-driven devices
   repeated more than 16 times. With every bias off, each section's z
   nodes were tied to each other but held to VSS and VDD only by leakage,
   so they sat near 0.21 to 0.23 V and the outputs near 0.05 V, at levels
   that each sample's leakage set (an operating point of sample 9's deck
   without the logic). The kick now pulls every z node to VSS while EN is
   low. The same operating point then converges at once with the outputs
   within 30 uV of VSS, every sample at ``ff_cold`` runs through with both
   uses of IREF (``doc/crossings.rst``), and the ring at tt, ss and ff and at the two
   worst start-up crossings reads as before within 0.02 us of settle and
   0.07 mV of envelope (``signoff sim`` of the ring bench on commit
   c0dc3ff, the crossings from ``crossings/crossings.toml``).

Signal pairs
------------

Figures in this part come from a development deck that drives pair A
alone (its tail, INP and WP 45 degrees apart at 50 mV each, drains held at
0.5 V) and reads the harmonics of the differential drain current, and from
``signoff sim`` development runs of the ``ring`` bench, or of the bench
named, at one corner and code each, on the schematic or with the drawn
section extracted as named, on commit c9176e6 (sinks on NCM) and b6985a8
(sinks on NFS).

Third harmonic at low codes from the signal pairs
   At ss, -40 C and code 32 the ring gave 1.15% THD on the schematic
   (1.13% extracted in the review's run), falling with code. The W/L 0.6
   pairs carried 0.28 uA a device there (0.12 uA at code 0) and ran in
   moderate inversion, and pair A alone gave 0.35% third harmonic at code
   32 and 0.64% at code 0. The pairs are now w=3 l=10 on six tail units
   each, so the same Gm (within 3% at tt, ss and ff) comes at a higher
   inversion level, and pair A alone gives 0.15% at code 32. Each folding
   node takes one more unit from each pair, carried by two more sinks a
   side, so the cascode keeps its 2.5 units. The ring at ss and code 32
   gives 0.83% on the schematic and 0.85% extracted (next entry's first
   version of the sinks). The figures of the kept design are in the README
   (Signal pairs after that run).

   One cost remains. The start at ff and code 127 peaks at 118.6 mV
   against 112.2 mV on the old pairs in the same deck (``ring`` bench,
   extracted). The kick leaves 74 mV in both, and the envelope then rises
   from 86 to 99 mV in 15 us on the old pairs and from 88 to 105 mV on the
   new, because the old pairs compressed the ring gain as the amplitude
   passed 100 mV.

Nine folding sinks on NCM cost the CMFB its margin
   The first version put the two extra sinks a side on NCM with the other
   seven (9:3 to the CMFB diode). The CMFB's loop gain rose by 9/7 and its
   crossover at ff moved from 319 to 363 kHz, so its margin fell from 57.3
   to 50.9 degrees at ff and to 47.4 degrees at ``ss_low_rc`` (``cmfb``
   bench, extracted; the old section gives 57.3 degrees at ff in the same
   deck). The two extra sinks a side are now l=16 copies of the
   code-scaled follower sink on NFS, one ISEC unit each. The CMFB then
   gives 59.3, 59.7 and 58.1 degrees at tt, ss and ff and 54.8 degrees at
   ``ss_low_rc``.

Triode degeneration between split tails
   Each tail was split in two halves with an lvt PMOS (w=0.5, l=2 to 16,
   gate on VSS) between the pair's sources. Pair A alone at ss and code 32
   gave at best 0.12% third harmonic (l=4) with Gm 29% down, so the ring
   would have needed that much more current as well. The pair's gates move
   together by about 46 mV at the ring frequency, because INP and WP are 45
   degrees apart, and that common mode modulates the triode device. Second
   harmonic rose from 0.27% to 2.2% of one pair's current, which cancels
   between pairs A and B only as far as they match. An ideal 200 kOhm in
   the same place gave 0.15% with Gm 27% down. Degeneration at a fixed
   current buys no more than a lower W/L at more current gives at the same
   Gm, and it adds a device and three nets to each pair, so it was dropped.

Amplitude accuracy
------------------

Figures in this part come from ``signoff sim`` development runs on a
branch that did not land (commit 7c19ceb, on top of aa3d9a4), with the
section extracted and every other block on its schematic. Whole-circuit
figures there come from the core deck of the model bench
(``benches/ring_code.sp``) with CHOP from a bench source, because the trim
logic did not drive CHOP yet.

Detector exchange slowed the start and left spurs with mismatch
   The detector was split into two identical halves, each with four pairs,
   their tails and loads and half of the squarer. On CHOP, CLK32K halved to
   16.384 kHz, the halves traded the ring and the setpoint taps and their
   outputs traded VDET and VREP, and the OTA's input pair and its mirror
   traded sides in step. The 4.5 MOhm shunt was removed, and the squarer
   ran at 1.2 uA into half the load, so the slope rose 1.5 times at ff and
   1.8 times at ss. The chain's amplitude error with ten fixed-seed samples
   at ff fell from 2.87 to 1.29% sigma (``peakdet`` bench with samples),
   and the OTA's offset from 1.26 mV to 0.05 mV sigma, against the 1% aim.
   What is left is the setpoint (0.8% at ff, -1.0 to -3.6% at ss, where
   the NMOS copy of IREF sets it) and 0.7 mV of balance spread whose cause
   was not found. A larger PMOS mirror in the setpoint string did not help.

   The integrator's input resistor had to follow the slope (3.6 to
   6.5 MOhm), because scaling the whole PI network raised the proportional
   gain and took the model's margin at ss to 45.7 degrees. The start then
   slowed: settle 132, 164 and 59 us at tt, ss and ff against 98, 141 and
   44 us, and 224 and 343 us in two mismatch samples at ss, so the own row
   ``settle_mismatch`` (200 us) would fail. Nominal sidebands were -53.9,
   -53.3 and -54.1 dBc at tt, ss and ff, at the carrier plus and minus 16.4
   and 32.8 kHz, but with mismatch each half's offset leaves a square wave
   on VCTL that the proportional path passes, and two samples at ss and two
   at ff gave -38 to -44 dBc against the -50 dBc aim. The exchange did not
   land. Holding VCTL across the exchange edges, or a loop crossover well
   below 16 kHz with a start that still meets 200 us, are the ways left.

Disable transient of the z pull-downs
   With z pulled to VSS while EN is low (``Start-up and EN low``, "No
   initial operating point at ff and -40 C"), the restart bench's highest
   envelope rose from 105.7 to 117.3 mV at ss and from 99.5 to 104.9 mV at
   tt (CI runs of 296a332 and 5de604f, the second with the new signal
   pairs as well). The peak falls in the cycles after EN falls, not at
   either start, where the pull-downs take each section's z common mode
   down while the ring still runs and the followers of the two sides turn
   off at different instants. Two weaker pull-downs were tried
   in ``restart`` bench runs on scratch copies of 5de604f: l=8 gave 111.3 mV
   at ss but 109.2 mV at tt, and two l=20 devices in series left the
   operating point at ss unfound. The l=1 devices stay, with the row met by
   2.7 mV. Their strength moved the figure both ways, which points at
   them. Holding the pull-downs off until the ring hold has tied z+ to z-
   is the way left.

Amplitude loop margin
---------------------

Figures in this part come from ``signoff sim signoff/dunring.toml loop``
and ``signoff sim`` runs of the ring and restart benches on the working
tree, and from development decks: the core from enable at the named code
(``benches/ring_code.sp`` run alone), and the loop's transfer rebuilt from
the ring's measured envelope response and AC runs of the controller deck
with changed cells, which read within 1 degree of the injection runs on
the same cells. Every run has the drawn section's extracted netlist and
every other block from its schematic.

Loop margin at ss and 1.98 V
   The loop bench on the circuit of commit 2bbead0 gave 57.1, 33.7 and
   63.2 degrees at tt, ss and ff, and 21.3 degrees at 37.9 kHz at ss with
   1.98 V and -40 C, against 50.3 degrees at ss on the old model. The
   detector's gain per volt of amplitude is 0.69, 1.34, 2.22 and 2.85 at
   ff, tt, ss and ss with 1.98 V, so the crossover moved from 6.5 kHz at
   ff to 37.9 kHz, where three lags had grown: the 0.25 pF across Rz,
   which rolls the proportional path off from 127 kHz, the OTA's own
   bandwidth in the PI network, and the detector's output pole near
   80 kHz. Taking phase from those three alone raised the margin at ss
   and 1.98 V to 50.9 degrees (no Cz, 2.5 pF Miller capacitor with
   290 kOhm, 1.1 pF on VDET and VREP), but VCTL then carried about three
   times the detector's ripple at the ring frequency, and ten mismatch
   samples at ss reached 1.79% THD, mostly second harmonic, against the
   0.84% of the CI run of e0e6e96. The margin and the ripple traded almost
   one for one over 27 such combinations. Lowering the proportional gain
   instead (Rz of 3.5 MOhm, with Cz 0.12 pF, the faster OTA and 1.5 pF)
   put the start at ff and code 127 over its row, 122.6 mV. The PI network at half its impedances (Rin 1.8 MOhm, Rz
   2.5 MOhm, 20 pF, with no Cz and the OTA at twice its current) loaded
   the detector, and the start at ss, 85 C and code 0 took 208.5 us. Twice the OTA's current gave 422.8 mV on the
   upper clamp at ss and 48.9 dB of DC gain at ff, against the rows'
   400 mV and 50 dB, and two more microamps. Removing the 4.5 MOhm shunt
   with Rin halved raised the loop gain by 20 to 30%.

   The fix takes the loop gain down where it is high and the phase up
   only in part. The squarer's tail is now a wide device at a lower
   current density than the detector's diode, so their gate-source
   difference adds to the drop on its 680 kOhm and the tail current rises
   with temperature (0.47, 0.60 and 0.68 uA at ss, tt and ff against
   0.54, 0.62 and 0.63 uA). The detector's gain then falls 15% at ss and
   1.98 V and rises 8% at ff. Rz is 4 MOhm with 8 pF, so the integral
   gain rises by a quarter while the proportional gain falls by a fifth,
   Cz is 0.12 pF, the Miller capacitor 2.5 pF with 290 kOhm, and VDET and
   VREP carry 1.5 pF each. The loop bench gives 66.3, 58.0 and 58.9
   degrees at tt, ss and ff and 52.5 degrees at ss with 1.98 V, with the
   model within 3.3 degrees and its loop gain 0.92 to 0.96 times the
   transistors'. The ripple on VCTL at 100 to 123 kHz is 1.6 to 1.8 times
   the old. The start at ff and code 127 peaks at 118.9 mV (119.2 mV
   before), the start at ss, 85 C and code 0 settles in 172.3 us (187.4 us
   before), and the restart bench peaks at 118.1 mV at ss (117.3 mV in the
   CI run of e0e6e96).
